v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -80 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 -110 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 40 -170 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 40 -200 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 40 -230 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} 40 -260 0 0 {name=p7 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=M1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l4 lab=VSS}
T {2/1: IBIAS diode, pin near 0.8 V} 180 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M2
L=1
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l8 lab=VSS}
T {20/1: 100 uA tail, 60 V/us into Cc} 440 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 760 -160 0 0 {name=M3
L=0.9
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l9 lab=fold1}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l12 lab=VSS}
T {40/0.9: native pair, 0.9 is the longest nvt model bin} 700 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1020 -160 0 0 {name=M4
L=0.9
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -190 0 1 {name=l13 lab=fold2}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -160 0 0 {name=M5
L=1
W=96
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l17 lab=fold1}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l20 lab=VDDA}
T {96/1: 120 uA, above the tail so slewing never empties the fold} 1220 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -160 0 0 {name=M6
L=1
W=96
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l21 lab=fold2}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 0 0 {name=M7
L=0.5
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l25 lab=out1}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 260 -390 0 1 {name=l27 lab=fold1}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l28 lab=VDDA}
T {30/0.5: folds sit 0.3 V below VDDA} 180 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M8
L=0.5
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l31 lab=fold2}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 760 -360 0 0 {name=M9
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l33 lab=out1}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l35 lab=sink1}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -360 0 0 {name=M10
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l39 lab=sink2}
C {devices/lab_pin.sym} 1040 -360 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -360 0 0 {name=M11
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -390 0 1 {name=l41 lab=sink1}
C {devices/lab_pin.sym} 1260 -360 0 0 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1300 -360 0 1 {name=l44 lab=VSS}
T {6/2: 0.4 V overdrive keeps its noise low against the pair} 1220 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -360 0 0 {name=M12
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -390 0 1 {name=l45 lab=sink2}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1560 -360 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=M13
L=0.3
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -530 0 1 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l50 lab=out1}
C {devices/lab_pin.sym} 260 -590 0 1 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 260 -560 0 1 {name=l52 lab=VDDA}
T {60/0.3: 160 uA, OUT to 1.4 V at 1.71 V} 180 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -560 0 0 {name=M14
L=4
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l54 lab=vbo}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l56 lab=VSS}
T {32/4: 160 uA, above tail (1 + CL/Cc); 0.4 V overdrive for low noise} 440 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -560 0 0 {name=R1
W=1.41
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 760 -590 0 0 {name=l57 lab=out1}
C {devices/lab_pin.sym} 760 -530 0 0 {name=l58 lab=zero}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l59 lab=VSS}
T {1.41/3.5: nulling resistor, wide so its heads add little noise} 700 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -560 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l60 lab=zero}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l61 lab=OUT}
T {28x28: 1.6 pF for kT/Cc noise, c1 plate on OUT} 960 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -560 0 0 {name=M15
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l63 lab=IBIAS}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1300 -560 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -560 0 0 {name=M16
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -530 0 1 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 1520 -560 0 0 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 1560 -590 0 1 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} 1560 -560 0 1 {name=l69 lab=VDDA}
T {8/1: fold reference, 1:8 to M5 and M6} 1480 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -760 0 0 {name=M17
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -790 0 1 {name=l70 lab=vbpc}
C {devices/lab_pin.sym} 220 -760 0 0 {name=l71 lab=IBIAS}
C {devices/lab_pin.sym} 260 -730 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 260 -760 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=M18
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l74 lab=vbpc}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l75 lab=vbpc}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l76 lab=VDDA}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l77 lab=VDDA}
T {1/1: PMOS cascode gate} 440 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -760 0 0 {name=M19
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -730 0 1 {name=l78 lab=vbnc}
C {devices/lab_pin.sym} 740 -760 0 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 780 -790 0 1 {name=l80 lab=VDDA}
C {devices/lab_pin.sym} 780 -760 0 1 {name=l81 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -760 0 0 {name=M20
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -790 0 1 {name=l82 lab=vbnc}
C {devices/lab_pin.sym} 1000 -760 0 0 {name=l83 lab=vbnc}
C {devices/lab_pin.sym} 1040 -730 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1040 -760 0 1 {name=l85 lab=VSS}
T {1/8: NMOS cascode gate near 1.25 V, above the 6/2 mirror} 960 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -760 0 0 {name=M21
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -730 0 1 {name=l86 lab=vbo_raw}
C {devices/lab_pin.sym} 1260 -760 0 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 1300 -790 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 1300 -760 0 1 {name=l89 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -760 0 0 {name=M22
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -790 0 1 {name=l90 lab=vbo_raw}
C {devices/lab_pin.sym} 1520 -760 0 0 {name=l91 lab=vbo_raw}
C {devices/lab_pin.sym} 1560 -730 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 1560 -760 0 1 {name=l93 lab=VSS}
T {2/4: output sink reference, 0.4 V overdrive} 1480 -715 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 -960 0 0 {name=R2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -990 0 0 {name=l94 lab=vbo_raw}
C {devices/lab_pin.sym} 240 -930 0 0 {name=l95 lab=vbo}
C {devices/lab_pin.sym} 220 -960 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -960 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -990 0 0 {name=l97 lab=vbo}
C {devices/lab_pin.sym} 500 -930 0 0 {name=l98 lab=VSS}
T {93 kohm and 0.8 pF: 2 MHz filter, so the sink reference adds no noise at OUT} 180 -915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -960 0 0 {name=M23
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -930 0 1 {name=l99 lab=out1}
C {devices/lab_pin.sym} 740 -960 0 0 {name=l100 lab=EN}
C {devices/lab_pin.sym} 780 -990 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 780 -960 0 1 {name=l102 lab=VDDA}
T {8/0.15: holds out1 at VDDA while EN is low, against the sink as the bias comes up, so out1 has no swing to couple into OUT at release} 700 -915 0 0 0.2 0.2 {}
