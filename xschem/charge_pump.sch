v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=UPB}
C {ipin.sym} 200 0 0 0 {name=p2 lab=UPD}
C {ipin.sym} 400 0 0 0 {name=p3 lab=DNB}
C {ipin.sym} 600 0 0 0 {name=p4 lab=DND}
C {iopin.sym} 800 0 0 0 {name=p5 lab=VCTL}
C {iopin.sym} 1000 0 0 0 {name=p6 lab=HOLD}
C {iopin.sym} 1200 0 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 1400 0 0 0 {name=p8 lab=VSS}
T {charge_pump: UP and DN mirrored from one replica of the starving NMOS, steered between VCTL and HOLD} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MREP1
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
C {lab_pin.sym} 20 170 0 0 {name=l1 sel=true lab=rn}
C {lab_pin.sym} -20 200 0 0 {name=l2 sel=true lab=VCTL}
C {lab_pin.sym} 20 230 0 0 {name=l3 sel=true lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 sel=true lab=VSS}
T {replica of one starving NMOS} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MREPC
W=1
L=0.5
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
C {lab_pin.sym} 270 170 0 0 {name=l5 sel=true lab=pb}
C {lab_pin.sym} 230 200 0 0 {name=l6 sel=true lab=VCTL}
C {lab_pin.sym} 270 230 0 0 {name=l7 sel=true lab=rn}
C {lab_pin.sym} 270 200 0 0 {name=l8 sel=true lab=VSS}
T {cascode, gate at VCTL} 210 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MPD1
W=8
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
C {lab_pin.sym} 520 230 0 0 {name=l9 sel=true lab=ru}
C {lab_pin.sym} 480 200 0 0 {name=l10 sel=true lab=pb}
C {lab_pin.sym} 520 170 0 0 {name=l11 sel=true lab=VDDA}
C {lab_pin.sym} 520 200 0 0 {name=l12 sel=true lab=VDDA}
T {PMOS mirror input} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 200 0 0 {name=MPDC
W=2
L=0.5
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
C {lab_pin.sym} 770 230 0 0 {name=l13 sel=true lab=pb}
C {lab_pin.sym} 730 200 0 0 {name=l14 sel=true lab=pc}
C {lab_pin.sym} 770 170 0 0 {name=l15 sel=true lab=ru}
C {lab_pin.sym} 770 200 0 0 {name=l16 sel=true lab=VDDA}
T {cascode; pb is taken at its drain} 710 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MPU1
W=8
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
C {lab_pin.sym} 1020 230 0 0 {name=l17 sel=true lab=su}
C {lab_pin.sym} 980 200 0 0 {name=l18 sel=true lab=pb}
C {lab_pin.sym} 1020 170 0 0 {name=l19 sel=true lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l20 sel=true lab=VDDA}
T {UP source: a copy of the mirror input} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 200 0 0 {name=MPU2
W=8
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
C {lab_pin.sym} 1270 230 0 0 {name=l21 sel=true lab=su}
C {lab_pin.sym} 1230 200 0 0 {name=l22 sel=true lab=pb}
C {lab_pin.sym} 1270 170 0 0 {name=l23 sel=true lab=VDDA}
C {lab_pin.sym} 1270 200 0 0 {name=l24 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MPUC1
W=2
L=0.5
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
C {lab_pin.sym} 1520 230 0 0 {name=l25 sel=true lab=nu}
C {lab_pin.sym} 1480 200 0 0 {name=l26 sel=true lab=pc}
C {lab_pin.sym} 1520 170 0 0 {name=l27 sel=true lab=su}
C {lab_pin.sym} 1520 200 0 0 {name=l28 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 200 0 0 {name=MPUC2
W=2
L=0.5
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
C {lab_pin.sym} 1770 230 0 0 {name=l29 sel=true lab=nu}
C {lab_pin.sym} 1730 200 0 0 {name=l30 sel=true lab=pc}
C {lab_pin.sym} 1770 170 0 0 {name=l31 sel=true lab=su}
C {lab_pin.sym} 1770 200 0 0 {name=l32 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNS1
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
C {lab_pin.sym} 2020 170 0 0 {name=l33 sel=true lab=sn}
C {lab_pin.sym} 1980 200 0 0 {name=l34 sel=true lab=VCTL}
C {lab_pin.sym} 2020 230 0 0 {name=l35 sel=true lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l36 sel=true lab=VSS}
T {DN sink: a copy of the replica} 1960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 200 0 0 {name=MNS2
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
C {lab_pin.sym} 2270 170 0 0 {name=l37 sel=true lab=sn}
C {lab_pin.sym} 2230 200 0 0 {name=l38 sel=true lab=VCTL}
C {lab_pin.sym} 2270 230 0 0 {name=l39 sel=true lab=VSS}
C {lab_pin.sym} 2270 200 0 0 {name=l40 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNSC1
W=1
L=0.5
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
C {lab_pin.sym} 20 420 0 0 {name=l41 sel=true lab=nd}
C {lab_pin.sym} -20 450 0 0 {name=l42 sel=true lab=VCTL}
C {lab_pin.sym} 20 480 0 0 {name=l43 sel=true lab=sn}
C {lab_pin.sym} 20 450 0 0 {name=l44 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 450 0 0 {name=MNSC2
W=1
L=0.5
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
C {lab_pin.sym} 270 420 0 0 {name=l45 sel=true lab=nd}
C {lab_pin.sym} 230 450 0 0 {name=l46 sel=true lab=VCTL}
C {lab_pin.sym} 270 480 0 0 {name=l47 sel=true lab=sn}
C {lab_pin.sym} 270 450 0 0 {name=l48 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MBN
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
C {lab_pin.sym} 520 420 0 0 {name=l49 sel=true lab=pc}
C {lab_pin.sym} 480 450 0 0 {name=l50 sel=true lab=VCTL}
C {lab_pin.sym} 520 480 0 0 {name=l51 sel=true lab=VSS}
C {lab_pin.sym} 520 450 0 0 {name=l52 sel=true lab=VSS}
T {cascode bias: a replica current into a narrow PMOS diode} 460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 450 0 0 {name=MBP
W=3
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
C {lab_pin.sym} 770 480 0 0 {name=l53 sel=true lab=pc}
C {lab_pin.sym} 730 450 0 0 {name=l54 sel=true lab=pc}
C {lab_pin.sym} 770 420 0 0 {name=l55 sel=true lab=VDDA}
C {lab_pin.sym} 770 450 0 0 {name=l56 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 450 0 0 {name=MSU
W=0.84
L=0.35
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
C {lab_pin.sym} 1020 480 0 0 {name=l57 sel=true lab=VCTL}
C {lab_pin.sym} 980 450 0 0 {name=l58 sel=true lab=UPB}
C {lab_pin.sym} 1020 420 0 0 {name=l59 sel=true lab=nu}
C {lab_pin.sym} 1020 450 0 0 {name=l60 sel=true lab=VDDA}
T {UP into VCTL while UPB is low} 960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 450 0 0 {name=MSUD
W=0.84
L=0.35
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
C {lab_pin.sym} 1270 480 0 0 {name=l61 sel=true lab=HOLD}
C {lab_pin.sym} 1230 450 0 0 {name=l62 sel=true lab=UPD}
C {lab_pin.sym} 1270 420 0 0 {name=l63 sel=true lab=nu}
C {lab_pin.sym} 1270 450 0 0 {name=l64 sel=true lab=VDDA}
T {UP into HOLD otherwise} 1210 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 450 0 0 {name=MSD
W=0.84
L=0.35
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
C {lab_pin.sym} 1520 480 0 0 {name=l65 sel=true lab=nd}
C {lab_pin.sym} 1480 450 0 0 {name=l66 sel=true lab=DNB}
C {lab_pin.sym} 1520 420 0 0 {name=l67 sel=true lab=VCTL}
C {lab_pin.sym} 1520 450 0 0 {name=l68 sel=true lab=VDDA}
T {DN from VCTL while DNB is low} 1460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 450 0 0 {name=MSDD
W=0.84
L=0.35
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
C {lab_pin.sym} 1770 480 0 0 {name=l69 sel=true lab=nd}
C {lab_pin.sym} 1730 450 0 0 {name=l70 sel=true lab=DND}
C {lab_pin.sym} 1770 420 0 0 {name=l71 sel=true lab=HOLD}
C {lab_pin.sym} 1770 450 0 0 {name=l72 sel=true lab=VDDA}
T {DN from HOLD otherwise} 1710 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 450 0 0 {name=CLOOP model=cap_mim_m3_1 W=40 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 420 0 0 {name=l73 sel=true lab=VCTL}
C {lab_pin.sym} 2000 480 0 0 {name=l74 sel=true lab=VSS}
T {2 pF loop capacitor} 1960 500 0 0 0.2 0.2 {}
