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
C {devices/ipin.sym} 40 -230 0 0 {name=p6 lab=EN}
C {front_buffer_amp.sym} 300 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l4 lab=INP}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l6 lab=OUT}
T {unity-gain follower, OUT closes the loop on INN} 200 -330 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l7 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M1
L=0.15
W=16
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
C {devices/lab_pin.sym} 620 -170 0 1 {name=l8 lab=OUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l11 lab=VDDA}
T {16/0.15: holds OUT at VDDA while EN is low and takes what out1 couples through Cc meanwhile} 540 -130 0 0 0.2 0.2 {}
