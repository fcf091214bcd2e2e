v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=PWRB}
C {ipin.sym} 120 -400 0 0 {name=p2 lab=TIE}
C {ipin.sym} 240 -400 0 0 {name=p3 lab=TIEB}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=P0}
C {ipin.sym} 480 -400 0 0 {name=p5 lab=P1}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=P2}
C {ipin.sym} 720 -400 0 0 {name=p7 lab=P3}
C {ipin.sym} 840 -400 0 0 {name=p8 lab=P4}
C {ipin.sym} 960 -400 0 0 {name=p9 lab=P0B}
C {ipin.sym} 1080 -400 0 0 {name=p10 lab=P1B}
C {ipin.sym} 1200 -400 0 0 {name=p11 lab=P2B}
C {ipin.sym} 1320 -400 0 0 {name=p12 lab=P3B}
C {ipin.sym} 1440 -400 0 0 {name=p13 lab=P4B}
C {iopin.sym} 0 -320 0 0 {name=p14 lab=OUT}
C {iopin.sym} 120 -320 0 0 {name=p15 lab=VDDA}
C {iopin.sym} 240 -320 0 0 {name=p16 lab=VSS}
T {32-segment string with a five-level transmission-gate tree} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=MPWR
W=16.0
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
C {lab_pin.sym} -40 0 0 0 {name=l1 sel=true lab=PWRB}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sel=true lab=VDDA}
C {lab_pin.sym} 0 0 0 0 {name=l3 sel=true lab=VDDA}
T {string power switch} 40 -10 0 0 0.2 0.2 {}
N 0 30 0 70 {lab=top}
C {lab_pin.sym} 0 30 0 0 {name=l4 sel=true lab=top}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RTOP
W=1
L=11.06
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -20 100 0 0 {name=l5 sel=true lab=VSS}
T {sets the top of the span} 40 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 130 0 0 {name=l6 sel=true lab=n[32]}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RS[31:0]
W=20.0
L=1.33
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l7 sel=true lab=n[32:1]}
C {lab_pin.sym} 0 290 0 0 {name=l8 sel=true lab=n[31:0]}
C {lab_pin.sym} -20 260 0 0 {name=l9 sel=true lab=VSS}
T {one code step} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=RBOT
W=1
L=20.54
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 390 0 0 {name=l10 sel=true lab=n[0]}
C {lab_pin.sym} -20 420 0 0 {name=l11 sel=true lab=VSS}
N 0 450 0 490 {lab=VSS}
C {lab_pin.sym} 0 490 0 0 {name=l12 sel=true lab=VSS}
T {sets the bottom of the span} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN0A[15:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 700 0 0 {name=MP0A[15:0]
W=48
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
C {lab_pin.sym} 380 700 0 0 {name=l13 sel=true lab=P0B}
C {lab_pin.sym} 540 700 0 0 {name=l14 sel=true lab=P0}
C {lab_pin.sym} 420 700 0 0 {name=l15 sel=true lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l16 sel=true lab=VDDA}
N 420 670 580 670 {lab=l0[15:0]}
N 420 730 580 730 {lab=n[30:0:2]}
C {lab_pin.sym} 420 730 0 0 {name=l17 sel=true lab=n[30:0:2]}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN0B[15:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 700 0 0 {name=MP0B[15:0]
W=48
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
C {lab_pin.sym} 780 700 0 0 {name=l18 sel=true lab=P0}
C {lab_pin.sym} 940 700 0 0 {name=l19 sel=true lab=P0B}
C {lab_pin.sym} 820 700 0 0 {name=l20 sel=true lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l21 sel=true lab=VDDA}
N 820 670 980 670 {lab=l0[15:0]}
N 820 730 980 730 {lab=n[31:1:2]}
C {lab_pin.sym} 820 730 0 0 {name=l22 sel=true lab=n[31:1:2]}
N 580 670 580 620 {lab=l0[15:0]}
N 580 620 980 620 {lab=l0[15:0]}
N 980 620 980 670 {lab=l0[15:0]}
C {lab_pin.sym} 980 620 0 0 {name=l23 sel=true lab=l0[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=MN1A[7:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 960 0 0 {name=MP1A[7:0]
W=48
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
C {lab_pin.sym} 380 960 0 0 {name=l24 sel=true lab=P1B}
C {lab_pin.sym} 540 960 0 0 {name=l25 sel=true lab=P1}
C {lab_pin.sym} 420 960 0 0 {name=l26 sel=true lab=VSS}
C {lab_pin.sym} 580 960 0 0 {name=l27 sel=true lab=VDDA}
N 420 930 580 930 {lab=l1[7:0]}
N 420 990 580 990 {lab=l0[14:0:2]}
C {lab_pin.sym} 420 990 0 0 {name=l28 sel=true lab=l0[14:0:2]}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MN1B[7:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 960 0 0 {name=MP1B[7:0]
W=48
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
C {lab_pin.sym} 780 960 0 0 {name=l29 sel=true lab=P1}
C {lab_pin.sym} 940 960 0 0 {name=l30 sel=true lab=P1B}
C {lab_pin.sym} 820 960 0 0 {name=l31 sel=true lab=VSS}
C {lab_pin.sym} 980 960 0 0 {name=l32 sel=true lab=VDDA}
N 820 930 980 930 {lab=l1[7:0]}
N 820 990 980 990 {lab=l0[15:1:2]}
C {lab_pin.sym} 820 990 0 0 {name=l33 sel=true lab=l0[15:1:2]}
N 580 930 580 880 {lab=l1[7:0]}
N 580 880 980 880 {lab=l1[7:0]}
N 980 880 980 930 {lab=l1[7:0]}
C {lab_pin.sym} 980 880 0 0 {name=l34 sel=true lab=l1[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 1220 0 0 {name=MN2A[3:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1220 0 0 {name=MP2A[3:0]
W=48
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
C {lab_pin.sym} 380 1220 0 0 {name=l35 sel=true lab=P2B}
C {lab_pin.sym} 540 1220 0 0 {name=l36 sel=true lab=P2}
C {lab_pin.sym} 420 1220 0 0 {name=l37 sel=true lab=VSS}
C {lab_pin.sym} 580 1220 0 0 {name=l38 sel=true lab=VDDA}
N 420 1190 580 1190 {lab=l2[3:0]}
N 420 1250 580 1250 {lab=l1[6:0:2]}
C {lab_pin.sym} 420 1250 0 0 {name=l39 sel=true lab=l1[6:0:2]}
C {sky130_fd_pr/nfet_01v8.sym} 800 1220 0 0 {name=MN2B[3:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1220 0 0 {name=MP2B[3:0]
W=48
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
C {lab_pin.sym} 780 1220 0 0 {name=l40 sel=true lab=P2}
C {lab_pin.sym} 940 1220 0 0 {name=l41 sel=true lab=P2B}
C {lab_pin.sym} 820 1220 0 0 {name=l42 sel=true lab=VSS}
C {lab_pin.sym} 980 1220 0 0 {name=l43 sel=true lab=VDDA}
N 820 1190 980 1190 {lab=l2[3:0]}
N 820 1250 980 1250 {lab=l1[7:1:2]}
C {lab_pin.sym} 820 1250 0 0 {name=l44 sel=true lab=l1[7:1:2]}
N 580 1190 580 1140 {lab=l2[3:0]}
N 580 1140 980 1140 {lab=l2[3:0]}
N 980 1140 980 1190 {lab=l2[3:0]}
C {lab_pin.sym} 980 1140 0 0 {name=l45 sel=true lab=l2[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=MN3A[1:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1480 0 0 {name=MP3A[1:0]
W=48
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
C {lab_pin.sym} 380 1480 0 0 {name=l46 sel=true lab=P3B}
C {lab_pin.sym} 540 1480 0 0 {name=l47 sel=true lab=P3}
C {lab_pin.sym} 420 1480 0 0 {name=l48 sel=true lab=VSS}
C {lab_pin.sym} 580 1480 0 0 {name=l49 sel=true lab=VDDA}
N 420 1450 580 1450 {lab=l3[1:0]}
N 420 1510 580 1510 {lab=l2[2:0:2]}
C {lab_pin.sym} 420 1510 0 0 {name=l50 sel=true lab=l2[2:0:2]}
C {sky130_fd_pr/nfet_01v8.sym} 800 1480 0 0 {name=MN3B[1:0]
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1480 0 0 {name=MP3B[1:0]
W=48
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
C {lab_pin.sym} 780 1480 0 0 {name=l51 sel=true lab=P3}
C {lab_pin.sym} 940 1480 0 0 {name=l52 sel=true lab=P3B}
C {lab_pin.sym} 820 1480 0 0 {name=l53 sel=true lab=VSS}
C {lab_pin.sym} 980 1480 0 0 {name=l54 sel=true lab=VDDA}
N 820 1450 980 1450 {lab=l3[1:0]}
N 820 1510 980 1510 {lab=l2[3:1:2]}
C {lab_pin.sym} 820 1510 0 0 {name=l55 sel=true lab=l2[3:1:2]}
N 580 1450 580 1400 {lab=l3[1:0]}
N 580 1400 980 1400 {lab=l3[1:0]}
N 980 1400 980 1450 {lab=l3[1:0]}
C {lab_pin.sym} 980 1400 0 0 {name=l56 sel=true lab=l3[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 1740 0 0 {name=MN4A
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1740 0 0 {name=MP4A
W=48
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
C {lab_pin.sym} 380 1740 0 0 {name=l57 sel=true lab=P4B}
C {lab_pin.sym} 540 1740 0 0 {name=l58 sel=true lab=P4}
C {lab_pin.sym} 420 1740 0 0 {name=l59 sel=true lab=VSS}
C {lab_pin.sym} 580 1740 0 0 {name=l60 sel=true lab=VDDA}
N 420 1710 580 1710 {lab=sel}
N 420 1770 580 1770 {lab=l3[0]}
C {lab_pin.sym} 420 1770 0 0 {name=l61 sel=true lab=l3[0]}
C {sky130_fd_pr/nfet_01v8.sym} 800 1740 0 0 {name=MN4B
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1740 0 0 {name=MP4B
W=48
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
C {lab_pin.sym} 780 1740 0 0 {name=l62 sel=true lab=P4}
C {lab_pin.sym} 940 1740 0 0 {name=l63 sel=true lab=P4B}
C {lab_pin.sym} 820 1740 0 0 {name=l64 sel=true lab=VSS}
C {lab_pin.sym} 980 1740 0 0 {name=l65 sel=true lab=VDDA}
N 820 1710 980 1710 {lab=sel}
N 820 1770 980 1770 {lab=l3[1]}
C {lab_pin.sym} 820 1770 0 0 {name=l66 sel=true lab=l3[1]}
N 580 1710 580 1660 {lab=sel}
N 580 1660 980 1660 {lab=sel}
N 980 1660 980 1710 {lab=sel}
C {lab_pin.sym} 980 1660 0 0 {name=l67 sel=true lab=sel}
T {48/0.35 lvt PMOS carries the tap, the NMOS is nearly off near 1.1 V; a standard PMOS there was about 20 kohm at ss_cold} 400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MNTIE
W=4.0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2000 0 0 {name=MPTIE
W=48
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
C {lab_pin.sym} 380 2000 0 0 {name=l68 sel=true lab=TIE}
C {lab_pin.sym} 540 2000 0 0 {name=l69 sel=true lab=TIEB}
C {lab_pin.sym} 420 2000 0 0 {name=l70 sel=true lab=VSS}
C {lab_pin.sym} 580 2000 0 0 {name=l71 sel=true lab=VDDA}
N 420 1970 580 1970 {lab=OUT}
N 420 2030 580 2030 {lab=sel}
C {lab_pin.sym} 420 2030 0 0 {name=l72 sel=true lab=sel}
C {lab_pin.sym} 580 1970 0 0 {name=l73 sel=true lab=OUT}
T {tie switch to the loop capacitor} 360 2060 0 0 0.2 0.2 {}
