v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bottom-plate switch pair, break before make} -300 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=in}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=lift}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=lift_n}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=in_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2
W=3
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
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=in_n}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3
W=5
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
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=na}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4
W=5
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
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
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
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
W=5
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=in_n}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=M8
W=5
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
C {devices/lab_pin.sym} 270 220 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 230 250 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 270 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 270 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M9
W=6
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
C {devices/lab_pin.sym} 520 220 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 250 0 0 {name=l34 lab=in_n}
C {devices/lab_pin.sym} 520 280 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 520 250 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 250 0 0 {name=M10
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
C {devices/lab_pin.sym} 770 220 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 730 250 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 770 280 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 770 250 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M11
W=5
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
C {devices/lab_pin.sym} 1020 220 0 0 {name=l41 lab=lift}
C {devices/lab_pin.sym} 980 250 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l44 lab=vss}
T {one 40 um switch and wire, about 0.1 pF} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 250 0 0 {name=M12
W=12
L=0.2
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
C {devices/lab_pin.sym} 1270 220 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l46 lab=a}
C {devices/lab_pin.sym} 1270 280 0 0 {name=l47 lab=lift}
C {devices/lab_pin.sym} 1270 250 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13
W=5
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=lift_n}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M14
W=12
L=0.2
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
C {devices/lab_pin.sym} 270 470 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 230 500 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 270 530 0 0 {name=l55 lab=lift_n}
C {devices/lab_pin.sym} 270 500 0 0 {name=l56 lab=vdd}
