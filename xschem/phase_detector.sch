v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=REF}
C {ipin.sym} 200 0 0 0 {name=p2 lab=TAP}
C {ipin.sym} 400 0 0 0 {name=p3 lab=RST}
C {ipin.sym} 600 0 0 0 {name=p4 lab=EN}
C {opin.sym} 800 0 0 0 {name=p5 lab=UP}
C {opin.sym} 1000 0 0 0 {name=p6 lab=UPB}
C {opin.sym} 1200 0 0 0 {name=p7 lab=DN}
C {opin.sym} 1400 0 0 0 {name=p8 lab=DNB}
C {opin.sym} 1600 0 0 0 {name=p9 lab=SLOW}
C {iopin.sym} 1800 0 0 0 {name=p10 lab=VDDD}
C {iopin.sym} 2000 0 0 0 {name=p11 lab=VSS}
T {phase_detector: REF first raises UP (chain slow), TAP first raises DN; UP and DN see the same loads} 0 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xup VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 180 0 0 {name=l1 sel=true lab=REF}
C {lab_pin.sym} -90 200 0 0 {name=l2 sel=true lab=VDDD}
C {lab_pin.sym} -90 220 0 0 {name=l3 sel=true lab=clear_b}
C {lab_pin.sym} 90 180 0 0 {name=l4 sel=true lab=UP}
C {sky130_stdcells/dfrtp_1.sym} 250 200 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 180 0 0 {name=l5 sel=true lab=TAP}
C {lab_pin.sym} 160 200 0 0 {name=l6 sel=true lab=VDDD}
C {lab_pin.sym} 160 220 0 0 {name=l7 sel=true lab=clear_b}
C {lab_pin.sym} 340 180 0 0 {name=l8 sel=true lab=DN}
C {sky130_stdcells/dfrtp_1.sym} 500 200 0 0 {name=xslow VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 180 0 0 {name=l9 sel=true lab=TAP}
C {lab_pin.sym} 410 200 0 0 {name=l10 sel=true lab=UP}
C {lab_pin.sym} 410 220 0 0 {name=l11 sel=true lab=EN}
C {lab_pin.sym} 590 180 0 0 {name=l12 sel=true lab=SLOW}
T {SLOW samples UP on the TAP edge, before the clear pulse removes it} 460 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 750 200 0 0 {name=xfast VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 180 0 0 {name=l13 sel=true lab=REF}
C {lab_pin.sym} 660 200 0 0 {name=l14 sel=true lab=DN}
C {lab_pin.sym} 660 220 0 0 {name=l15 sel=true lab=EN}
C {lab_pin.sym} 840 180 0 0 {name=l16 sel=true lab=fast}
T {twin of xslow: REF and DN carry the loads of TAP and UP} 710 250 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1000 200 0 0 {name=xboth VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 180 0 0 {name=l17 sel=true lab=UP}
C {lab_pin.sym} 940 220 0 0 {name=l18 sel=true lab=DN}
C {lab_pin.sym} 1060 200 0 0 {name=l19 sel=true lab=both_b}
C {sky130_stdcells/nand2_1.sym} 1250 200 0 0 {name=xbothm VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1190 180 0 0 {name=l20 sel=true lab=DN}
C {lab_pin.sym} 1190 220 0 0 {name=l21 sel=true lab=UP}
C {lab_pin.sym} 1310 200 0 0 {name=l22 sel=true lab=both_m}
T {twin of xboth with its inputs swapped, so UP and DN load the same pins} 1210 250 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1500 200 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 200 0 0 {name=l23 sel=true lab=both_b}
C {lab_pin.sym} 1540 200 0 0 {name=l24 sel=true lab=both_late_b}
T {delay cell: the clear pulse must outlast the flip-flops' minimum reset width at ff_hot (doc/notes/servo-detector-reset.md)} 1460 250 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1750 200 0 0 {name=xclear VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1690 180 0 0 {name=l25 sel=true lab=RST}
C {lab_pin.sym} 1690 220 0 0 {name=l26 sel=true lab=both_late_b}
C {lab_pin.sym} 1810 200 0 0 {name=l27 sel=true lab=clear_b}
C {sky130_stdcells/inv_1.sym} 2000 200 0 0 {name=xupb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 200 0 0 {name=l28 sel=true lab=UP}
C {lab_pin.sym} 2040 200 0 0 {name=l29 sel=true lab=UPB}
C {sky130_stdcells/inv_1.sym} 2250 200 0 0 {name=xdnb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2210 200 0 0 {name=l30 sel=true lab=DN}
C {lab_pin.sym} 2290 200 0 0 {name=l31 sel=true lab=DNB}
