v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=b}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.42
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2
W=0.42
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
spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
W=1.2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M4
W=1.2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
