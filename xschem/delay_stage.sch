v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {opin.sym} 200 0 0 0 {name=p2 lab=OUT}
C {opin.sym} 400 0 0 0 {name=p3 lab=TAP}
C {opin.sym} 600 0 0 0 {name=p4 lab=TAPB}
C {ipin.sym} 800 0 0 0 {name=p5 lab=VN}
C {ipin.sym} 1000 0 0 0 {name=p6 lab=VP}
C {iopin.sym} 1200 0 0 0 {name=p7 lab=VDDD}
C {iopin.sym} 1400 0 0 0 {name=p8 lab=VSS}
T {delay_stage: two current-starved inverters and a restoring tap buffer} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPS1
W=4
L=2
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
C {lab_pin.sym} 1620 30 0 0 {name=l9 sel=true lab=tp1}
C {lab_pin.sym} 1580 0 0 0 {name=l10 sel=true lab=VP}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 sel=true lab=VDDD}
C {lab_pin.sym} 1620 0 0 0 {name=l12 sel=true lab=VDDD}
T {4/2: carries the replica current, so both edges follow VCTL} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP1
W=2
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
C {lab_pin.sym} 1820 30 0 0 {name=l13 sel=true lab=mid}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sel=true lab=IN}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 sel=true lab=tp1}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sel=true lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN1
W=1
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
C {lab_pin.sym} 2020 -30 0 0 {name=l17 sel=true lab=mid}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sel=true lab=IN}
C {lab_pin.sym} 2020 30 0 0 {name=l19 sel=true lab=tn1}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS1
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
C {lab_pin.sym} 20 170 0 0 {name=l21 sel=true lab=tn1}
C {lab_pin.sym} -20 200 0 0 {name=l22 sel=true lab=VN}
C {lab_pin.sym} 20 230 0 0 {name=l23 sel=true lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l24 sel=true lab=VSS}
T {0.6/2: 1 ns per stage near 0.6 VDDA at every corner} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPS2
W=4
L=2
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
C {lab_pin.sym} 220 230 0 0 {name=l25 sel=true lab=tp2}
C {lab_pin.sym} 180 200 0 0 {name=l26 sel=true lab=VP}
C {lab_pin.sym} 220 170 0 0 {name=l27 sel=true lab=VDDD}
C {lab_pin.sym} 220 200 0 0 {name=l28 sel=true lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP2
W=2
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
C {lab_pin.sym} 420 230 0 0 {name=l29 sel=true lab=OUT}
C {lab_pin.sym} 380 200 0 0 {name=l30 sel=true lab=mid}
C {lab_pin.sym} 420 170 0 0 {name=l31 sel=true lab=tp2}
C {lab_pin.sym} 420 200 0 0 {name=l32 sel=true lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2
W=1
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
C {lab_pin.sym} 620 170 0 0 {name=l33 sel=true lab=OUT}
C {lab_pin.sym} 580 200 0 0 {name=l34 sel=true lab=mid}
C {lab_pin.sym} 620 230 0 0 {name=l35 sel=true lab=tn2}
C {lab_pin.sym} 620 200 0 0 {name=l36 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNS2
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
C {lab_pin.sym} 820 170 0 0 {name=l37 sel=true lab=tn2}
C {lab_pin.sym} 780 200 0 0 {name=l38 sel=true lab=VN}
C {lab_pin.sym} 820 230 0 0 {name=l39 sel=true lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l40 sel=true lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPT1
W=0.84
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
C {lab_pin.sym} 1020 230 0 0 {name=l41 sel=true lab=TAPB}
C {lab_pin.sym} 980 200 0 0 {name=l42 sel=true lab=OUT}
C {lab_pin.sym} 1020 170 0 0 {name=l43 sel=true lab=VDDD}
C {lab_pin.sym} 1020 200 0 0 {name=l44 sel=true lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNT1
W=0.65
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
C {lab_pin.sym} 1220 170 0 0 {name=l45 sel=true lab=TAPB}
C {lab_pin.sym} 1180 200 0 0 {name=l46 sel=true lab=OUT}
C {lab_pin.sym} 1220 230 0 0 {name=l47 sel=true lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l48 sel=true lab=VSS}
T {0.65/0.15: fast tapb fall ends the pulse three stages back} 1160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPT2
W=0.42
L=0.45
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
C {lab_pin.sym} 1420 230 0 0 {name=l49 sel=true lab=TAP}
C {lab_pin.sym} 1380 200 0 0 {name=l50 sel=true lab=TAPB}
C {lab_pin.sym} 1420 170 0 0 {name=l51 sel=true lab=VDDD}
C {lab_pin.sym} 1420 200 0 0 {name=l52 sel=true lab=VDDD}
T {0.42/0.45: slow tap rise, so the next pulse starts after that one ends} 1360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNT2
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
C {lab_pin.sym} 1620 170 0 0 {name=l53 sel=true lab=TAP}
C {lab_pin.sym} 1580 200 0 0 {name=l54 sel=true lab=TAPB}
C {lab_pin.sym} 1620 230 0 0 {name=l55 sel=true lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=l56 sel=true lab=VSS}
