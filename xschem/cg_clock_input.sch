v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input, stopped low in power-down} -300 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=pd_n}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=aux}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=3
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=gated_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=stack}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ck nearest the output} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2
W=3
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
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=stack}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=pd_n}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
W=2
L=0.15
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
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=gated_n}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {on or without drain bias in power-down} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M4
W=1
L=0.15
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
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=pd_n}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=gated_n}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M5
W=2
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=gated_n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M6
W=5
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
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=gated_n}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
W=0.6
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=aux}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=gated_n}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=M8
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
C {devices/lab_pin.sym} 270 220 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 230 250 0 0 {name=l30 lab=gated_n}
C {devices/lab_pin.sym} 270 280 0 0 {name=l31 lab=aux}
C {devices/lab_pin.sym} 270 250 0 0 {name=l32 lab=vdd}
