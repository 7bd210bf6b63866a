v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm reference with start-up and power-down} -120 -520 0 0 0.3 0.3 {}
T {two vbp units each, so vbp is the core node itself} -20 -460 0 0 0.2 0.2 {}
T {lvt like the LNTA input at its current per square, gm/Id near 13} -20 -130 0 0 0.2 0.2 {}
T {K = 32: four devices of eight units, so that 150 mV sits on degen} 200 -110 0 0 0.2 0.2 {}
T {degen: the switched resistor} 760 -250 0 0 0.2 0.2 {}
T {four units, 40 uA to charge 5.5 pF of mirror gates} 1100 -300 0 0 0.2 0.2 {}
T {start-up} -20 20 0 0 0.2 0.2 {}
T {0.5 uA pull-up} 40 110 0 0 0.2 0.2 {}
T {M11 trips at a fraction of the final current} -20 310 0 0 0.2 0.2 {}
T {M12 pulls vbp to vss, never into core_gate. A kick from vbp into core_gate shorts
the loop and holds a false low-current state at ss_cold below 1.7 V.} 180 340 0 0 0.2 0.2 {}
T {power-down clamps. M15 outruns M1 fully on: with degen grounded by the idle resistor, a weak clamp let the core latch with vbp low} 580 20 0 0 0.2 0.2 {}
T {en inverter} 940 20 0 0 0.2 0.2 {}
T {estimated wire loads} -300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l2 lab=core_gate}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -380 0 0 {name=M2
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 140 -380 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 lab=core_gate}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=core_gate}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M4
W=64
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l13 lab=cascode}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l14 lab=degen}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l15 lab=core_gate}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=M5
W=64
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l17 lab=cascode}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l18 lab=degen}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l19 lab=core_gate}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=M6
W=64
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l21 lab=cascode}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l22 lab=degen}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l23 lab=core_gate}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -200 0 0 {name=M7
W=64
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l25 lab=cascode}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l26 lab=degen}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l27 lab=core_gate}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -380 0 0 {name=M8
W=32
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -410 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1080 -380 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=M9
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1080 -170 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M10
W=0.42
L=20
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
C {devices/lab_pin.sym} 20 50 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 20 110 0 0 {name=l41 lab=start}
C {devices/lab_pin.sym} -20 80 0 0 {name=l42 lab=en_b}
C {devices/lab_pin.sym} 20 80 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M11
W=2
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l44 lab=start}
C {devices/lab_pin.sym} 20 270 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 20 240 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M12
W=0.42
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
spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 220 270 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l50 lab=start}
C {devices/lab_pin.sym} 220 240 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 240 0 0 {name=M13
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
C {devices/lab_pin.sym} 380 210 0 0 {name=l52 lab=start}
C {devices/lab_pin.sym} 380 270 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 340 240 0 0 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 380 240 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=M14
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
C {devices/lab_pin.sym} 620 50 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 620 110 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 580 80 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 620 80 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M15
W=4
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
C {devices/lab_pin.sym} 620 210 0 0 {name=l60 lab=core_gate}
C {devices/lab_pin.sym} 620 270 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 620 240 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=M16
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
C {devices/lab_pin.sym} 780 210 0 0 {name=l64 lab=vbn}
C {devices/lab_pin.sym} 780 270 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 740 240 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 780 240 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 80 0 0 {name=M17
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
C {devices/lab_pin.sym} 980 50 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 980 110 0 0 {name=l69 lab=en_b}
C {devices/lab_pin.sym} 940 80 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 980 80 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M18
W=0.5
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
C {devices/lab_pin.sym} 980 210 0 0 {name=l72 lab=en_b}
C {devices/lab_pin.sym} 980 270 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 940 240 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 980 240 0 0 {name=l75 lab=vss}
C {devices/capa.sym} -250 480 0 0 {name=C1 value=20f m=1}
C {devices/lab_pin.sym} -250 450 0 0 {name=l76 lab=vbn}
C {devices/lab_pin.sym} -250 510 0 0 {name=l77 lab=vss}
C {devices/capa.sym} -150 480 0 0 {name=C2 value=10f m=1}
C {devices/lab_pin.sym} -150 450 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} -150 510 0 0 {name=l79 lab=vss}
C {devices/capa.sym} -50 480 0 0 {name=C3 value=5f m=1}
C {devices/lab_pin.sym} -50 450 0 0 {name=l80 lab=core_gate}
C {devices/lab_pin.sym} -50 510 0 0 {name=l81 lab=vss}
T {cascodes from vbn hold the K side near 0.1 V Vds, so the current does not follow vdd} 200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -290 0 0 {name=M19
W=200
L=0.25
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l83 lab=cascode}
C {devices/lab_pin.sym} 180 -290 0 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -290 0 0 {name=M20
W=200
L=0.25
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l88 lab=cascode}
C {devices/lab_pin.sym} 340 -290 0 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -290 0 0 {name=M21
W=200
L=0.25
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l93 lab=cascode}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 540 -290 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -290 0 0 {name=M22
W=200
L=0.25
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l98 lab=cascode}
C {devices/lab_pin.sym} 660 -290 0 0 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 50 480 0 0 {name=C4 value=10f m=1}
C {devices/lab_pin.sym} 50 450 0 0 {name=l102 lab=cascode}
C {devices/lab_pin.sym} 50 510 0 0 {name=l103 lab=vss}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=degen}
