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
C {devices/opin.sym} 40 -200 0 0 {name=p5 lab=OUT}
C {front_buffer_amp.sym} 300 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l4 lab=INP}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l6 lab=OUT}
T {unity-gain follower, OUT closes the loop on INN} 200 -330 0 0 0.25 0.25 {}
