v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p_BUS lab=BUS}
C {devices/iopin.sym} -400 -770 0 0 {name=p_VCOM lab=VCOM}
C {devices/iopin.sym} -400 -740 0 0 {name=p_SUM lab=SUM}
C {devices/ipin.sym} -400 -710 0 0 {name=p_WR lab=WR}
C {devices/ipin.sym} -400 -680 0 0 {name=p_RD lab=RD}
C {devices/iopin.sym} -400 -650 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l0 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l1 sig_type=std_logic lab=BUS}
T {200 fF, c1 (metal-3 plate) on the bus} 30 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -600 0 0 {name=C2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -630 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 260 -570 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {22 fF: shrinks the swing of b so its switches stay off} 290 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -600 0 0 {name=Mwrite
W=6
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
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l4 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l5 sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l6 sig_type=std_logic lab=VCOM}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {6/0.15: write time constant under 100 ps at fs_cold} 550 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -600 0 0 {name=Mread
W=3
L=0.25
nf=2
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
C {devices/lab_pin.sym} 800 -630 0 1 {name=l8 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l9 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 800 -600 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {3/0.25, two fingers with the shared drain on SUM: long against leakage, small summing node} 810 -560 0 0 0.2 0.2 {}
T {memory cell} -400 -900 0 0 0.3 0.3 {}
