v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -400 -770 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 -740 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -710 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -400 -680 0 0 {name=p_OUT lab=OUT}
C {devices/ipin.sym} -400 -650 0 0 {name=p_IBIAS lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mbias
W=24
L=0.5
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l0 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {diode, 10 uA in, pin near 0.6 V} 30 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -600 0 0 {name=Mtail
W=240
L=0.5
nf=16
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
C {devices/lab_pin.sym} 280 -630 0 1 {name=l4 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 -570 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {100 uA, low Vdsat for a 0.1 V tail} 290 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -600 0 0 {name=Minp
W=64
L=0.25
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
C {devices/lab_pin.sym} 540 -630 0 1 {name=l8 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -600 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {weak inversion, short to keep the summing node small} 550 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -600 0 0 {name=Minn
W=64
L=0.25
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
C {devices/lab_pin.sym} 800 -630 0 1 {name=l12 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 -600 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=Msource1
W=500.0
L=0.75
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
C {devices/lab_pin.sym} 1060 -630 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 -570 0 1 {name=l18 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1060 -600 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {100 uA per side, long for gain} 1070 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=Msource2
W=500.0
L=0.75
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
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l22 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=Mcasp1
W=256.0
L=0.5
nf=8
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
C {devices/lab_pin.sym} 20 -410 0 1 {name=l24 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l25 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l26 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l27 sig_type=std_logic lab=VDDA}
T {50 uA branch, wide for headroom at 1.4 V out} 30 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -380 0 0 {name=Mcasp2
W=256.0
L=0.5
nf=8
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
C {devices/lab_pin.sym} 280 -410 0 1 {name=l28 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l29 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 280 -380 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 520 -380 0 0 {name=Mcasn1
W=20
L=0.5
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
C {devices/lab_pin.sym} 540 -410 0 1 {name=l32 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l33 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 -350 0 1 {name=l34 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 540 -380 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -380 0 0 {name=Mcasn2
W=20
L=0.5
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
C {devices/lab_pin.sym} 800 -410 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 760 -380 0 0 {name=l37 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l38 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -380 0 0 {name=Mmirror1
W=10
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
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -410 0 1 {name=l40 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l41 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1060 -350 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -380 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {long and narrow: low gm, low noise} 1070 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -380 0 0 {name=Mmirror2
W=10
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
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l44 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l45 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=Mbiasp
W=24
L=0.5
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
C {devices/lab_pin.sym} 20 -190 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l49 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=Mdiodep
W=50.0
L=0.75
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
C {devices/lab_pin.sym} 280 -190 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {1/10 of the sources} 290 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -160 0 0 {name=Mbiasn
W=50.0
L=0.75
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
C {devices/lab_pin.sym} 540 -190 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l58 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 780 -160 0 0 {name=Mdiodenc
W=1
L=3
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
C {devices/lab_pin.sym} 800 -190 0 1 {name=l60 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l61 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {long diode: mirror Vds near 0.35 V} 810 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -160 0 0 {name=Mbiaspc
W=24
L=0.5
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
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l64 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l65 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=Mdiodepc
W=4.0
L=0.5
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
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l70 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l71 sig_type=std_logic lab=VDDA}
T {fold nodes about 0.14 V below VDDA at tt} 1330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=Cbias model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l72 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 0 90 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {bias decoupling against the kick of each read} 30 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 60 0 0 {name=Cvbp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 260 90 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 60 0 0 {name=Cvbpc model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l76 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 520 90 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 60 0 0 {name=Cvbnc model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 30 0 0 {name=l78 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 780 90 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {readout amplifier, folded cascode} -400 -900 0 0 0.3 0.3 {}
