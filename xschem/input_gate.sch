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
C {sky130_stdcells/inv_16.sym} 240 -160 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l2 lab=enable_n}
T {Drivers kept modest on purpose. A stiffer drive (two inv_16 and a buf_8) holds the gates still, hangs their whole capacitance on the bus and raised the delay spread at ss_cold from 7.5 to 19 ps. M10 and M11 hold the gates only while the gate is off} 180 -115 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 -160 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -160 0 0 {name=l3 lab=enable_n}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l4 lab=enable}
C {sky130_stdcells/nor2_1.sym} 760 -160 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 700 -180 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l6 lab=enable}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l7 lab=release}
T {the wells go to the rails only after every tie is off} 700 -115 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1020 -160 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 -160 0 0 {name=l8 lab=release}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=l9 lab=release_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -160 0 0 {name=M1
L=0.15
W=180
nf=18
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
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l10 lab=BUS}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l11 lab=enable}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l12 lab=VIN}
C {devices/lab_pin.sym} 1300 -160 0 1 {name=l13 lab=pwell}
T {180/0.15 in an isolated p-well (deep n-well at VDDA). The body follows VIN, so the NMOS still conducts at 1.0 V. Narrower than 200 to balance the wider PMOS} 1220 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -160 0 0 {name=M2
L=0.35
W=720
nf=72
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
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l14 lab=BUS}
C {devices/lab_pin.sym} 1520 -160 0 0 {name=l15 lab=enable_n}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l16 lab=VIN}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l17 lab=well}
T {2 x 720/0.35: carries 1.0 to 1.3 V. Two devices, because the model stops at 1 mm. Wider than 600 to win back the delay that the well tie M4 costs at the top of the range} 1480 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -360 0 0 {name=M6
L=0.35
W=720
nf=72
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
C {devices/lab_pin.sym} 260 -330 0 1 {name=l18 lab=BUS}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l19 lab=enable_n}
C {devices/lab_pin.sym} 260 -390 0 1 {name=l20 lab=VIN}
C {devices/lab_pin.sym} 260 -360 0 1 {name=l21 lab=well}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -360 0 0 {name=M7
L=0.15
W=4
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
C {devices/lab_pin.sym} 520 -390 0 1 {name=l22 lab=pwell}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l23 lab=enable}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l25 lab=pwell}
T {on: p-well follows VIN, low half} 440 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -360 0 0 {name=M8
L=0.15
W=4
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
C {devices/lab_pin.sym} 780 -330 0 1 {name=l26 lab=pwell}
C {devices/lab_pin.sym} 740 -360 0 0 {name=l27 lab=enable_n}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l28 lab=VIN}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l29 lab=VDDA}
T {on: p-well follows VIN, high half} 700 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -360 0 0 {name=M9
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1040 -390 0 1 {name=l30 lab=pwell}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l31 lab=release}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1040 -360 0 1 {name=l33 lab=VSS}
T {off: p-well to VSS, stiff enough to hold it still against VIN} 960 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -360 0 0 {name=M3
L=0.5
W=20
nf=2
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
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l34 lab=well}
C {devices/lab_pin.sym} 1260 -360 0 0 {name=l35 lab=enable_n}
C {devices/lab_pin.sym} 1300 -390 0 1 {name=l36 lab=VIN}
C {devices/lab_pin.sym} 1300 -360 0 1 {name=l37 lab=well}
T {on: well follows VIN. Long, because while off it sees 1.4 V at Vgs = 0. 20 um, so that the well comes down from VDDA within about 10 ns of EN} 1220 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -360 0 0 {name=M5
L=0.15
W=4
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
C {devices/lab_pin.sym} 1560 -390 0 1 {name=l38 lab=well}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l39 lab=enable}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=l40 lab=VIN}
C {devices/lab_pin.sym} 1560 -360 0 1 {name=l41 lab=VSS}
T {carries the well tie below 0.7 V, where M3 is too weak} 1480 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=M4
L=0.15
W=600
nf=60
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
C {devices/lab_pin.sym} 260 -530 0 1 {name=l42 lab=well}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l43 lab=release_n}
C {devices/lab_pin.sym} 260 -590 0 1 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 260 -560 0 1 {name=l45 lab=VDDA}
T {off: well to VDDA. Its own n-well is at VDDA, so its drain never forward-biases. 600 um, because in READ the PMOS junctions couple VIN through this well into the bus, and a 2 um tie let the well move 15% of VIN at 100 MHz} 180 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l46 lab=enable_n}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l47 lab=EN}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l48 lab=VDDA}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l49 lab=VDDA}
T {off: holds the PMOS gates at VDDA. Off as soon as EN rises, so it never fights x1} 440 -515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -560 0 0 {name=M11
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 780 -590 0 1 {name=l50 lab=enable}
C {devices/lab_pin.sym} 740 -560 0 0 {name=l51 lab=enable_n}
C {devices/lab_pin.sym} 780 -530 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 780 -560 0 1 {name=l53 lab=VSS}
T {off: holds the NMOS gate at VSS} 700 -515 0 0 0.2 0.2 {}
C {devices/diode.sym} 1020 -760 0 0 {name=XD1
model=well_junction_pw2dn
area=224
perim=60
format="@name @pinlist @model area=@area perim=@perim"
}
C {devices/lab_pin.sym} 1020 -790 0 0 {name=l54 lab=pwell}
C {devices/lab_pin.sym} 1020 -730 0 0 {name=l55 lab=VDDA}
T {p-well to deep n-well: 16 x 14 um around M1, M7 and the tie} 960 -700 0 0 0.2 0.2 {}
C {devices/diode.sym} 1280 -760 0 0 {name=XD2
model=well_junction_ps2dn
area=440
perim=84
format="@name @pinlist @model area=@area perim=@perim"
}
C {devices/lab_pin.sym} 1280 -790 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1280 -730 0 0 {name=l57 lab=VDDA}
T {deep n-well to substrate: 22 x 20 um with its n-well ring, on VDDA} 1220 -700 0 0 0.2 0.2 {}
C {devices/diode.sym} 1540 -760 0 0 {name=XD3
model=well_junction_ps2dn
area=1792
perim=184
format="@name @pinlist @model area=@area perim=@perim"
}
C {devices/lab_pin.sym} 1540 -790 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1540 -730 0 0 {name=l59 lab=well}
T {n-well to substrate: 64 x 28 um around M2, M6 and the ties. The kit has no n-well to substrate model in the set we sign off with, so the substrate to deep n-well card stands in (7 % more capacitance at zero bias)} 1480 -700 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 180 -1000 0 0 {name=junctions only_toplevel=false value=".subckt well_junction_pw2dn a c area=1 perim=1
D1 a c pw2dn_junction area=\{area\} pj=\{perim\}
.model pw2dn_junction d
+ level=3 tlevc=1 area=1e12 cj=\{sw_pw_dnw_cj*1e-12\}
+ mj=0.33982 pb=0.58758 cjsw=\{3.743e-010*1e-6*sw_func_pw_dnw_cj\} mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003
+ tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791
+ ik=\{2.08e-009/1e-12\} bv=\{16.38/(1+0.3*(sw_func_pw_dnw_cj-1))\} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30
.ends
.subckt well_junction_ps2dn a c area=1 perim=1
D1 a c ps2dn_junction area=\{area\} pj=\{perim\}
.model ps2dn_junction d
+ level=3 tlevc=1 area=1e12 cj=\{sw_dnw_sub_cj*1e-12\}
+ mj=0.49 pb=0.5348 cjsw=\{8.1664e-010*1e-6*sw_func_dnw_sub_cj\} mjsw=0.20024
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003
+ tphp=0.001675 js=6.1049e-017 jsw=8.1115e-016 n=1.0791
+ ik=\{2.08e-009/1e-12\} bv=\{16.95/(1+0.2*(sw_func_dnw_sub_cj-1))\} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30
.ends"}
T {The kit's pw2dn and ps2dn cards with rs left out. The kit divides rs by the area in um2, which leaves a few pico-ohms in series, and that node made the transient stop with timestep too small} 180 -1040 0 0 0.2 0.2 {}
