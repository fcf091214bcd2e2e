v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -80 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 -110 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 40 -170 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 40 -200 0 0 {name=p5 lab=IB_AMP}
C {devices/opin.sym} 40 -230 0 0 {name=p6 lab=IB_BUF}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=M1
L=2
W=4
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
C {devices/lab_pin.sym} 260 -190 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 260 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l4 lab=VSS}
T {4/2: IREF diode, long for mirror accuracy} 180 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M2
L=2
W=4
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
C {devices/lab_pin.sym} 520 -190 0 1 {name=l5 lab=pgate}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 -160 0 0 {name=M3
L=2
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
C {devices/lab_pin.sym} 780 -130 0 1 {name=l9 lab=pgate}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l12 lab=VDDA}
T {8/2: 0.2 V overdrive, saturated up to 1.0 V on the pins} 700 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -160 0 0 {name=M4
L=2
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
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l13 lab=IB_AMP}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 1040 -190 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l16 lab=VDDA}
T {8/2: 10 uA to the core} 960 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -160 0 0 {name=M5
L=2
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
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l17 lab=IB_BUF}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l20 lab=VDDA}
T {8/2: 10 uA to the buffer} 1220 -115 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1540 -160 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1500 -160 0 0 {name=l21 lab=EN}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l22 lab=enable_n}
C {sky130_fd_pr/nfet_01v8.sym} 240 -360 0 0 {name=M6
L=0.15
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
C {devices/lab_pin.sym} 260 -390 0 1 {name=l23 lab=IREF}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l24 lab=enable_n}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l26 lab=VSS}
T {off: sinks IREF} 180 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M7
L=0.15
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l27 lab=pgate}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l28 lab=EN}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l30 lab=VDDA}
T {off: mirror gates to VDDA} 440 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -360 0 0 {name=M8
L=0.15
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
C {devices/lab_pin.sym} 780 -390 0 1 {name=l31 lab=IB_AMP}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l32 lab=enable_n}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l34 lab=VSS}
T {off: pins to VSS} 700 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -360 0 0 {name=M9
L=0.15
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
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l35 lab=IB_BUF}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l36 lab=enable_n}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1040 -360 0 1 {name=l38 lab=VSS}
