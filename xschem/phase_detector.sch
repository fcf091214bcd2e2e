v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=REF}
C {ipin.sym} 200 0 0 0 {name=p2 lab=TAP32}
C {ipin.sym} 400 0 0 0 {name=p3 lab=RST}
C {ipin.sym} 600 0 0 0 {name=p4 lab=EN}
C {opin.sym} 800 0 0 0 {name=p5 lab=UP}
C {opin.sym} 1000 0 0 0 {name=p6 lab=UPB}
C {opin.sym} 1200 0 0 0 {name=p7 lab=DN}
C {opin.sym} 1400 0 0 0 {name=p8 lab=SLOW}
C {iopin.sym} 1600 0 0 0 {name=p9 lab=VDDD}
C {iopin.sym} 1800 0 0 0 {name=p10 lab=VSS}
T {phase_detector: REF first raises UP (chain slow), TAP32 first raises DN} 0 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2000 0 0 0 {name=xup VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 -20 0 0 {name=l11 sel=true lab=REF}
C {lab_pin.sym} 1910 0 0 0 {name=l12 sel=true lab=VDDD}
C {lab_pin.sym} 1910 20 0 0 {name=l13 sel=true lab=clear_b}
C {lab_pin.sym} 2090 -20 0 0 {name=l14 sel=true lab=UP}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 180 0 0 {name=l15 sel=true lab=TAP32}
C {lab_pin.sym} -90 200 0 0 {name=l16 sel=true lab=VDDD}
C {lab_pin.sym} -90 220 0 0 {name=l17 sel=true lab=clear_b}
C {lab_pin.sym} 90 180 0 0 {name=l18 sel=true lab=DN}
C {sky130_stdcells/nand2_1.sym} 200 200 0 0 {name=xboth VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 180 0 0 {name=l19 sel=true lab=UP}
C {lab_pin.sym} 140 220 0 0 {name=l20 sel=true lab=DN}
C {lab_pin.sym} 260 200 0 0 {name=l21 sel=true lab=both_b}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 200 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 200 0 0 {name=l22 sel=true lab=both_b}
C {lab_pin.sym} 440 200 0 0 {name=l23 sel=true lab=both_late_b}
T {clear pulse stretched by a delay cell, a bare loop gave a runt that left UP set} 0 500 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 600 200 0 0 {name=xclear VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 180 0 0 {name=l24 sel=true lab=RST}
C {lab_pin.sym} 540 220 0 0 {name=l25 sel=true lab=both_late_b}
C {lab_pin.sym} 660 200 0 0 {name=l26 sel=true lab=clear_b}
C {sky130_stdcells/inv_1.sym} 800 200 0 0 {name=xupb VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 200 0 0 {name=l27 sel=true lab=UP}
C {lab_pin.sym} 840 200 0 0 {name=l28 sel=true lab=UPB}
C {sky130_stdcells/dfrtp_1.sym} 1000 200 0 0 {name=xslow VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 910 180 0 0 {name=l29 sel=true lab=TAP32}
C {lab_pin.sym} 910 200 0 0 {name=l30 sel=true lab=UP}
C {lab_pin.sym} 910 220 0 0 {name=l31 sel=true lab=EN}
C {lab_pin.sym} 1090 180 0 0 {name=l32 sel=true lab=SLOW}
T {SLOW samples UP on the TAP32 edge, before the clear pulse removes it} 0 700 0 0 0.2 0.2 {}
