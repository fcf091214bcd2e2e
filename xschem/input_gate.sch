v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -80 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 -110 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} 40 -170 0 0 {name=p4 lab=BUS}
C {devices/ipin.sym} 40 -200 0 0 {name=p5 lab=EN}
C {sky130_stdcells/inv_4.sym} 240 -160 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l2 lab=enable_n}
C {sky130_stdcells/inv_4.sym} 500 -160 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -160 0 0 {name=l3 lab=enable_n}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l4 lab=enable}
C {sky130_stdcells/or2_1.sym} 760 -160 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 -180 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l7 lab=release_n}
T {M4 turns on only after M3 is off, and off before M3 turns on} 700 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -160 0 0 {name=M1
L=0.15
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -190 0 1 {name=l8 lab=BUS}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l9 lab=enable}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l11 lab=VSS}
T {100/0.15: carries the low half, body effect shuts it above 1.0 V} 960 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -160 0 0 {name=M2
L=0.35
W=600
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l12 lab=BUS}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l13 lab=enable_n}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l15 lab=well}
T {600/0.35: with M1, delay spread under 10 ps at ss_cold} 1220 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -160 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l16 lab=well}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l17 lab=enable_n}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l19 lab=well}
T {on: well follows VIN. Long, because while off it sees 1.4 V at Vgs = 0} 1480 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -360 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -390 0 1 {name=l20 lab=well}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l21 lab=enable}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l23 lab=VSS}
T {carries the well tie below 0.7 V, where M3 is too weak} 180 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M4
L=0.15
W=2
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l24 lab=well}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l25 lab=release_n}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l27 lab=VDDA}
T {off: well to VDDA. Its own n-well is at VDDA, so its drain never forward-biases} 440 -315 0 0 0.2 0.2 {}
