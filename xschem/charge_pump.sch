v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=UPB}
C {ipin.sym} 200 0 0 0 {name=p2 lab=DN}
C {iopin.sym} 400 0 0 0 {name=p3 lab=VCTL}
C {iopin.sym} 600 0 0 0 {name=p4 lab=VDDA}
C {iopin.sym} 800 0 0 0 {name=p5 lab=VSS}
T {charge_pump: current mirrored from a replica of the starving NMOS} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MREP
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
C {lab_pin.sym} 1020 -30 0 0 {name=l6 sel=true lab=rep}
C {lab_pin.sym} 980 0 0 0 {name=l7 sel=true lab=VCTL}
C {lab_pin.sym} 1020 30 0 0 {name=l8 sel=true lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sel=true lab=VSS}
T {replica of one starving NMOS} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l10 sel=true lab=rep}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sel=true lab=rep}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sel=true lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=l13 sel=true lab=VDDA}
T {1.5/1 diode: the pump gets two thirds of the replica current} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPU
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l14 sel=true lab=src}
C {lab_pin.sym} 1380 0 0 0 {name=l15 sel=true lab=rep}
C {lab_pin.sym} 1420 -30 0 0 {name=l16 sel=true lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l17 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPN
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sel=true lab=nd}
C {lab_pin.sym} 1580 0 0 0 {name=l19 sel=true lab=rep}
C {lab_pin.sym} 1620 -30 0 0 {name=l20 sel=true lab=VDDA}
C {lab_pin.sym} 1620 0 0 0 {name=l21 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MND
W=1
L=1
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
C {lab_pin.sym} 1820 -30 0 0 {name=l22 sel=true lab=nd}
C {lab_pin.sym} 1780 0 0 0 {name=l23 sel=true lab=nd}
C {lab_pin.sym} 1820 30 0 0 {name=l24 sel=true lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l25 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNS
W=1
L=1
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
C {lab_pin.sym} 2020 -30 0 0 {name=l26 sel=true lab=snk}
C {lab_pin.sym} 1980 0 0 0 {name=l27 sel=true lab=nd}
C {lab_pin.sym} 2020 30 0 0 {name=l28 sel=true lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l29 sel=true lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSU
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l30 sel=true lab=VCTL}
C {lab_pin.sym} -20 200 0 0 {name=l31 sel=true lab=UPB}
C {lab_pin.sym} 20 170 0 0 {name=l32 sel=true lab=src}
C {lab_pin.sym} 20 200 0 0 {name=l33 sel=true lab=VDDA}
T {small switches keep the charge sharing into VCTL low} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSD
W=0.42
L=0.15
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
C {lab_pin.sym} 220 170 0 0 {name=l34 sel=true lab=VCTL}
C {lab_pin.sym} 180 200 0 0 {name=l35 sel=true lab=DN}
C {lab_pin.sym} 220 230 0 0 {name=l36 sel=true lab=snk}
C {lab_pin.sym} 220 200 0 0 {name=l37 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CLOOP model=cap_mim_m3_1 W=40 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l38 sel=true lab=VCTL}
C {lab_pin.sym} 400 230 0 0 {name=l39 sel=true lab=VSS}
T {40 x 25 um: 2 pF loop capacitor} 360 250 0 0 0.2 0.2 {}
