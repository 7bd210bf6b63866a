v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {synchroniser flop, set by clear, on the rising edge of clk} -300 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=clear}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=clear_n}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=q}
T {local clock, light: the slave takes clk itself} -20 -80 0 0 0.2 0.2 {}
T {d through two inverters, so the master has closed before a flop on the same edge moves d} -20 170 0 0 0.2 0.2 {}
T {master, open while clk is low; the nor holds mb low while clear is asserted and is wide, so mb settles early in the low phase} -20 420 0 0 0.2 0.2 {}
T {master keeper, on while clk is high} -20 670 0 0 0.2 0.2 {}
T {slave, a clocked inverter of mb; its pull-down drives the release and clear_sync drivers, q rises only with clear} -20 920 0 0 0.2 0.2 {}
T {slave keeper, on while clk is low} -20 1170 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2
W=0.84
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
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=clk_n}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l9 lab=d_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 20 280 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=M4
W=0.84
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
C {devices/lab_pin.sym} 270 220 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 230 250 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 270 280 0 0 {name=l15 lab=d_n}
C {devices/lab_pin.sym} 270 250 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M5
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
C {devices/lab_pin.sym} 520 220 0 0 {name=l17 lab=d_late}
C {devices/lab_pin.sym} 480 250 0 0 {name=l18 lab=d_n}
C {devices/lab_pin.sym} 520 280 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 250 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 250 0 0 {name=M6
W=0.84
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
C {devices/lab_pin.sym} 770 220 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 730 250 0 0 {name=l22 lab=d_n}
C {devices/lab_pin.sym} 770 280 0 0 {name=l23 lab=d_late}
C {devices/lab_pin.sym} 770 250 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M7
W=0.84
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l25 lab=ma}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 20 530 0 0 {name=l27 lab=d_late}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M8
W=0.84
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
C {devices/lab_pin.sym} 270 470 0 0 {name=l29 lab=d_late}
C {devices/lab_pin.sym} 230 500 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 270 530 0 0 {name=l31 lab=ma}
C {devices/lab_pin.sym} 270 500 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M9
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
C {devices/lab_pin.sym} 520 470 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 480 500 0 0 {name=l34 lab=ma}
C {devices/lab_pin.sym} 520 530 0 0 {name=l35 lab=nor_mid}
C {devices/lab_pin.sym} 520 500 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 500 0 0 {name=M10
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
C {devices/lab_pin.sym} 770 470 0 0 {name=l37 lab=nor_mid}
C {devices/lab_pin.sym} 730 500 0 0 {name=l38 lab=clear}
C {devices/lab_pin.sym} 770 530 0 0 {name=l39 lab=mb}
C {devices/lab_pin.sym} 770 500 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M11
W=0.84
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
C {devices/lab_pin.sym} 1020 470 0 0 {name=l41 lab=mb}
C {devices/lab_pin.sym} 980 500 0 0 {name=l42 lab=ma}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 500 0 0 {name=M12
W=0.84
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
C {devices/lab_pin.sym} 1270 470 0 0 {name=l45 lab=mb}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l46 lab=clear}
C {devices/lab_pin.sym} 1270 530 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1270 500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 750 0 0 {name=l50 lab=mb}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 lab=keep_m_p}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 750 0 0 {name=M14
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
C {devices/lab_pin.sym} 270 720 0 0 {name=l53 lab=keep_m_p}
C {devices/lab_pin.sym} 230 750 0 0 {name=l54 lab=clk_n}
C {devices/lab_pin.sym} 270 780 0 0 {name=l55 lab=ma}
C {devices/lab_pin.sym} 270 750 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=M15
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
C {devices/lab_pin.sym} 520 720 0 0 {name=l57 lab=ma}
C {devices/lab_pin.sym} 480 750 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 520 780 0 0 {name=l59 lab=keep_m_n}
C {devices/lab_pin.sym} 520 750 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 750 0 0 {name=M16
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
C {devices/lab_pin.sym} 770 720 0 0 {name=l61 lab=keep_m_n}
C {devices/lab_pin.sym} 730 750 0 0 {name=l62 lab=mb}
C {devices/lab_pin.sym} 770 780 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 770 750 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M17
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
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=mb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l67 lab=slave_p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 1000 0 0 {name=M18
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
C {devices/lab_pin.sym} 270 970 0 0 {name=l69 lab=slave_p}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l70 lab=clk_n}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l71 lab=q}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M19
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
C {devices/lab_pin.sym} 520 970 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l74 lab=clk}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l75 lab=slave_n}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1000 0 0 {name=M20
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
C {devices/lab_pin.sym} 770 970 0 0 {name=l77 lab=slave_n}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l78 lab=mb}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M21
W=1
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
C {devices/lab_pin.sym} 1020 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l82 lab=clear_n}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M22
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
C {devices/lab_pin.sym} 20 1220 0 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 1250 0 0 {name=M23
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
C {devices/lab_pin.sym} 270 1220 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 230 1250 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 270 1280 0 0 {name=l91 lab=qb}
C {devices/lab_pin.sym} 270 1250 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1250 0 0 {name=M24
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
C {devices/lab_pin.sym} 520 1220 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l95 lab=keep_s_p}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 1250 0 0 {name=M25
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
C {devices/lab_pin.sym} 770 1220 0 0 {name=l97 lab=keep_s_p}
C {devices/lab_pin.sym} 730 1250 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 770 1280 0 0 {name=l99 lab=q}
C {devices/lab_pin.sym} 770 1250 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=M26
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
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l101 lab=q}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l102 lab=clk_n}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l103 lab=keep_s_n}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1250 0 0 {name=M27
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
C {devices/lab_pin.sym} 1270 1220 0 0 {name=l105 lab=keep_s_n}
C {devices/lab_pin.sym} 1230 1250 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 1270 1280 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1270 1250 0 0 {name=l108 lab=vss}
T {d must be high while clear is, so that both latches hold the set state in either phase of clk; a release of clear then takes effect only at a rising edge, where the master regenerates} -300 -370 0 0 0.2 0.2 {}
