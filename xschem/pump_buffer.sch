v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 0 0 0 {name=p2 lab=INN}
C {opin.sym} 400 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} 600 0 0 0 {name=p4 lab=BIAS}
C {iopin.sym} 800 0 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 1000 0 0 0 {name=p6 lab=VSS}
T {pump_buffer: unity-gain follower that holds the idle pump nodes at VCTL; its currents are replicas of the starving NMOS} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 sel=true lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=l2 sel=true lab=INP}
C {lab_pin.sym} 20 230 0 0 {name=l3 sel=true lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l4 sel=true lab=VSS}
T {NMOS pair} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=M2
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l5 sel=true lab=OUT}
C {lab_pin.sym} 230 200 0 0 {name=l6 sel=true lab=INN}
C {lab_pin.sym} 270 230 0 0 {name=l7 sel=true lab=tail}
C {lab_pin.sym} 270 200 0 0 {name=l8 sel=true lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M3
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l9 sel=true lab=x1}
C {lab_pin.sym} 480 200 0 0 {name=l10 sel=true lab=x1}
C {lab_pin.sym} 520 170 0 0 {name=l11 sel=true lab=VDDA}
C {lab_pin.sym} 520 200 0 0 {name=l12 sel=true lab=VDDA}
T {mirror} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 200 0 0 {name=M4
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 770 230 0 0 {name=l13 sel=true lab=OUT}
C {lab_pin.sym} 730 200 0 0 {name=l14 sel=true lab=x1}
C {lab_pin.sym} 770 170 0 0 {name=l15 sel=true lab=VDDA}
C {lab_pin.sym} 770 200 0 0 {name=l16 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MT1
W=0.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l17 sel=true lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l18 sel=true lab=BIAS}
C {lab_pin.sym} 1020 230 0 0 {name=l19 sel=true lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l20 sel=true lab=VSS}
T {tail: replicas of the starving NMOS} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=MT2
W=0.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=l21 sel=true lab=tail}
C {lab_pin.sym} 1230 200 0 0 {name=l22 sel=true lab=BIAS}
C {lab_pin.sym} 1270 230 0 0 {name=l23 sel=true lab=VSS}
C {lab_pin.sym} 1270 200 0 0 {name=l24 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MT3
W=0.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l25 sel=true lab=tail}
C {lab_pin.sym} 1480 200 0 0 {name=l26 sel=true lab=BIAS}
C {lab_pin.sym} 1520 230 0 0 {name=l27 sel=true lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l28 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=MT4
W=0.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=l29 sel=true lab=tail}
C {lab_pin.sym} 1730 200 0 0 {name=l30 sel=true lab=BIAS}
C {lab_pin.sym} 1770 230 0 0 {name=l31 sel=true lab=VSS}
C {lab_pin.sym} 1770 200 0 0 {name=l32 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l33 sel=true lab=OUT}
C {lab_pin.sym} 2000 230 0 0 {name=l34 sel=true lab=VSS}
T {output pole sets the phase margin} 1960 250 0 0 0.2 0.2 {}
