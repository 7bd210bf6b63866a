v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quarter-phase flop, held low by clear with the clock running} -300 -400 0 0 0.3 0.3 {}
T {unused hold devices are kept off so that both kinds load y and q alike} -300 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=clear}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=clear_n}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=q}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=1.5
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2
W=1.5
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
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=cut_y}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=cut_y}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=mid}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=mid}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=clear_n}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=foot}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=M8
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
C {devices/lab_pin.sym} 270 220 0 0 {name=l29 lab=foot}
C {devices/lab_pin.sym} 230 250 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 270 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 270 250 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=M9
W=0.42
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
C {devices/lab_pin.sym} 480 250 0 0 {name=l34 lab=clear_n}
C {devices/lab_pin.sym} 520 280 0 0 {name=l35 lab=y}
C {devices/lab_pin.sym} 520 250 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=M10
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
C {devices/lab_pin.sym} 770 220 0 0 {name=l37 lab=y}
C {devices/lab_pin.sym} 730 250 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 770 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 250 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M11
W=2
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
C {devices/lab_pin.sym} 1020 220 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 250 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 250 0 0 {name=M12
W=1.5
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
C {devices/lab_pin.sym} 1270 220 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 1270 280 0 0 {name=l47 lab=low}
C {devices/lab_pin.sym} 1270 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13
W=1.5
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=low}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 500 0 0 {name=M14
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
C {devices/lab_pin.sym} 270 470 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 230 500 0 0 {name=l54 lab=clear}
C {devices/lab_pin.sym} 270 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 270 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M15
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
C {devices/lab_pin.sym} 520 470 0 0 {name=l57 lab=out_n}
C {devices/lab_pin.sym} 480 500 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 520 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l60 lab=vss}
T {static outputs, so that no enable edge can move a floating phase line} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 500 0 0 {name=M16
W=2.5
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
C {devices/lab_pin.sym} 770 470 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 730 500 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 770 530 0 0 {name=l63 lab=out_n}
C {devices/lab_pin.sym} 770 500 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M17
W=3.15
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
C {devices/lab_pin.sym} 1020 470 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 980 500 0 0 {name=l66 lab=out_n}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l68 lab=vss}
T {four phase gates and a tap, a strong fall and a weak rise for the phase gap} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 500 0 0 {name=M18
W=7.2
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
C {devices/lab_pin.sym} 1270 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l70 lab=out_n}
C {devices/lab_pin.sym} 1270 530 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 1270 500 0 0 {name=l72 lab=vdd}
T {L 0.2 for leakage, out low in power-down} 1290 540 0 0 0.2 0.2 {}
