v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm reference with start-up and power-down} -120 -520 0 0 0.3 0.3 {}
T {vbp units, so vbp is the core node itself; with the copies below, 64/1 in eight units} -20 -460 0 0 0.2 0.2 {}
T {lvt like the LNTA input, gm/Id near 13} -20 -130 0 0 0.2 0.2 {}
T {K = 4, separate devices for matching; seven more copies of M1 to M7 and R1 below} 200 -110 0 0 0.2 0.2 {}
T {gm of M3 near 1/R1, 7.2 kohm} 890 -250 0 0 0.2 0.2 {}
T {four units, 40 uA to charge 5.5 pF of mirror gates} 1100 -300 0 0 0.2 0.2 {}
T {start-up} -20 20 0 0 0.2 0.2 {}
T {0.5 uA pull-up} 40 110 0 0 0.2 0.2 {}
T {M11 trips at a fraction of the final current} -20 310 0 0 0.2 0.2 {}
T {M12 pulls vbp to vss, never into core_gate. A kick from vbp into core_gate shorts
the loop and holds a false low-current state at ss_cold below 1.7 V.} 180 340 0 0 0.2 0.2 {}
T {power-down clamps} 580 20 0 0 0.2 0.2 {}
T {en inverter} 940 20 0 0 0.2 0.2 {}
T {estimated wire loads} -300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=M1
W=8
L=1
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
C {devices/lab_pin.sym} 20 -410 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l2 lab=core_gate}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -380 0 0 {name=M2
W=8
L=1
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
C {devices/lab_pin.sym} 180 -410 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 140 -380 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=2
L=0.5
nf=1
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
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l14 lab=degen}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l15 lab=core_gate}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 0 {name=M5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l18 lab=degen}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l19 lab=core_gate}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=M6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 540 -170 0 0 {name=l22 lab=degen}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l23 lab=core_gate}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -200 0 0 {name=M7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l26 lab=degen}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l27 lab=core_gate}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -200 0 0 {name=R1
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l29 lab=degen}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l31 lab=vss}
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
C {devices/lab_pin.sym} 620 50 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 620 110 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 580 80 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 620 80 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=M15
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
C {devices/lab_pin.sym} 620 210 0 0 {name=l60 lab=core_gate}
C {devices/lab_pin.sym} 620 270 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 580 240 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 620 240 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=M16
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
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=vbp}
T {copies 2 to 8 of the core: eight cores in parallel on vbp, core_gate and degen,
each device a separate instance with the first cut's geometry. The corners and start-up
stay as they were, and the core's mismatch averages over eight draws, so the current
moves by about 3% (one sigma) instead of 9% (doc/notes/mismatch-gain-spread.md)} -120 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=M1_2
W=8
L=1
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
C {devices/lab_pin.sym} 20 890 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 20 950 0 0 {name=l202 lab=core_gate}
C {devices/lab_pin.sym} -20 920 0 0 {name=l203 lab=vbp}
C {devices/lab_pin.sym} 20 920 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 920 0 0 {name=M2_2
W=8
L=1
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
C {devices/lab_pin.sym} 180 890 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 180 950 0 0 {name=l206 lab=vbp}
C {devices/lab_pin.sym} 140 920 0 0 {name=l207 lab=vbp}
C {devices/lab_pin.sym} 180 920 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M3_2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l209 lab=core_gate}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l211 lab=core_gate}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1100 0 0 {name=M4_2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l213 lab=vbp}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l214 lab=degen}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l215 lab=core_gate}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1100 0 0 {name=M5_2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l217 lab=vbp}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l218 lab=degen}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l219 lab=core_gate}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1100 0 0 {name=M6_2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l221 lab=vbp}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l222 lab=degen}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l223 lab=core_gate}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1100 0 0 {name=M7_2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l225 lab=vbp}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l226 lab=degen}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l227 lab=core_gate}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 1100 0 0 {name=R1_2
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l229 lab=degen}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 840 1100 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2020 0 0 {name=M1_3
W=8
L=1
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
C {devices/lab_pin.sym} 20 1990 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l233 lab=core_gate}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l234 lab=vbp}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 2020 0 0 {name=M2_3
W=8
L=1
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
C {devices/lab_pin.sym} 180 1990 0 0 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 180 2050 0 0 {name=l237 lab=vbp}
C {devices/lab_pin.sym} 140 2020 0 0 {name=l238 lab=vbp}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=M3_3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l240 lab=core_gate}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l242 lab=core_gate}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2200 0 0 {name=M4_3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l244 lab=vbp}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l245 lab=degen}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l246 lab=core_gate}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2200 0 0 {name=M5_3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 2170 0 0 {name=l248 lab=vbp}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l249 lab=degen}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l250 lab=core_gate}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=M6_3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l252 lab=vbp}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l253 lab=degen}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l254 lab=core_gate}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2200 0 0 {name=M7_3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 2170 0 0 {name=l256 lab=vbp}
C {devices/lab_pin.sym} 700 2230 0 0 {name=l257 lab=degen}
C {devices/lab_pin.sym} 660 2200 0 0 {name=l258 lab=core_gate}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 2200 0 0 {name=R1_3
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l260 lab=degen}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l261 lab=vss}
C {devices/lab_pin.sym} 840 2200 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=M1_4
W=8
L=1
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
C {devices/lab_pin.sym} 20 3090 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l264 lab=core_gate}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l265 lab=vbp}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 3120 0 0 {name=M2_4
W=8
L=1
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
C {devices/lab_pin.sym} 180 3090 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 180 3150 0 0 {name=l268 lab=vbp}
C {devices/lab_pin.sym} 140 3120 0 0 {name=l269 lab=vbp}
C {devices/lab_pin.sym} 180 3120 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=M3_4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l271 lab=core_gate}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l272 lab=vss}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l273 lab=core_gate}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3300 0 0 {name=M4_4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 3270 0 0 {name=l275 lab=vbp}
C {devices/lab_pin.sym} 220 3330 0 0 {name=l276 lab=degen}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l277 lab=core_gate}
C {devices/lab_pin.sym} 220 3300 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 3300 0 0 {name=M5_4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 3270 0 0 {name=l279 lab=vbp}
C {devices/lab_pin.sym} 380 3330 0 0 {name=l280 lab=degen}
C {devices/lab_pin.sym} 340 3300 0 0 {name=l281 lab=core_gate}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3300 0 0 {name=M6_4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 3270 0 0 {name=l283 lab=vbp}
C {devices/lab_pin.sym} 540 3330 0 0 {name=l284 lab=degen}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l285 lab=core_gate}
C {devices/lab_pin.sym} 540 3300 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 3300 0 0 {name=M7_4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 3270 0 0 {name=l287 lab=vbp}
C {devices/lab_pin.sym} 700 3330 0 0 {name=l288 lab=degen}
C {devices/lab_pin.sym} 660 3300 0 0 {name=l289 lab=core_gate}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 3300 0 0 {name=R1_4
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 3270 0 0 {name=l291 lab=degen}
C {devices/lab_pin.sym} 860 3330 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 840 3300 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4220 0 0 {name=M1_5
W=8
L=1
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
C {devices/lab_pin.sym} 20 4190 0 0 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 20 4250 0 0 {name=l295 lab=core_gate}
C {devices/lab_pin.sym} -20 4220 0 0 {name=l296 lab=vbp}
C {devices/lab_pin.sym} 20 4220 0 0 {name=l297 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 4220 0 0 {name=M2_5
W=8
L=1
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
C {devices/lab_pin.sym} 180 4190 0 0 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 180 4250 0 0 {name=l299 lab=vbp}
C {devices/lab_pin.sym} 140 4220 0 0 {name=l300 lab=vbp}
C {devices/lab_pin.sym} 180 4220 0 0 {name=l301 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4400 0 0 {name=M3_5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l302 lab=core_gate}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l304 lab=core_gate}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4400 0 0 {name=M4_5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 4370 0 0 {name=l306 lab=vbp}
C {devices/lab_pin.sym} 220 4430 0 0 {name=l307 lab=degen}
C {devices/lab_pin.sym} 180 4400 0 0 {name=l308 lab=core_gate}
C {devices/lab_pin.sym} 220 4400 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 4400 0 0 {name=M5_5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 4370 0 0 {name=l310 lab=vbp}
C {devices/lab_pin.sym} 380 4430 0 0 {name=l311 lab=degen}
C {devices/lab_pin.sym} 340 4400 0 0 {name=l312 lab=core_gate}
C {devices/lab_pin.sym} 380 4400 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 4400 0 0 {name=M6_5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 4370 0 0 {name=l314 lab=vbp}
C {devices/lab_pin.sym} 540 4430 0 0 {name=l315 lab=degen}
C {devices/lab_pin.sym} 500 4400 0 0 {name=l316 lab=core_gate}
C {devices/lab_pin.sym} 540 4400 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 4400 0 0 {name=M7_5
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 4370 0 0 {name=l318 lab=vbp}
C {devices/lab_pin.sym} 700 4430 0 0 {name=l319 lab=degen}
C {devices/lab_pin.sym} 660 4400 0 0 {name=l320 lab=core_gate}
C {devices/lab_pin.sym} 700 4400 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 4400 0 0 {name=R1_5
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 4370 0 0 {name=l322 lab=degen}
C {devices/lab_pin.sym} 860 4430 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 840 4400 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 5320 0 0 {name=M1_6
W=8
L=1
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
C {devices/lab_pin.sym} 20 5290 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 20 5350 0 0 {name=l326 lab=core_gate}
C {devices/lab_pin.sym} -20 5320 0 0 {name=l327 lab=vbp}
C {devices/lab_pin.sym} 20 5320 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 5320 0 0 {name=M2_6
W=8
L=1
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
C {devices/lab_pin.sym} 180 5290 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 180 5350 0 0 {name=l330 lab=vbp}
C {devices/lab_pin.sym} 140 5320 0 0 {name=l331 lab=vbp}
C {devices/lab_pin.sym} 180 5320 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5500 0 0 {name=M3_6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 5470 0 0 {name=l333 lab=core_gate}
C {devices/lab_pin.sym} 20 5530 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} -20 5500 0 0 {name=l335 lab=core_gate}
C {devices/lab_pin.sym} 20 5500 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 5500 0 0 {name=M4_6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 5470 0 0 {name=l337 lab=vbp}
C {devices/lab_pin.sym} 220 5530 0 0 {name=l338 lab=degen}
C {devices/lab_pin.sym} 180 5500 0 0 {name=l339 lab=core_gate}
C {devices/lab_pin.sym} 220 5500 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 5500 0 0 {name=M5_6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 5470 0 0 {name=l341 lab=vbp}
C {devices/lab_pin.sym} 380 5530 0 0 {name=l342 lab=degen}
C {devices/lab_pin.sym} 340 5500 0 0 {name=l343 lab=core_gate}
C {devices/lab_pin.sym} 380 5500 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 5500 0 0 {name=M6_6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 5470 0 0 {name=l345 lab=vbp}
C {devices/lab_pin.sym} 540 5530 0 0 {name=l346 lab=degen}
C {devices/lab_pin.sym} 500 5500 0 0 {name=l347 lab=core_gate}
C {devices/lab_pin.sym} 540 5500 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 5500 0 0 {name=M7_6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 5470 0 0 {name=l349 lab=vbp}
C {devices/lab_pin.sym} 700 5530 0 0 {name=l350 lab=degen}
C {devices/lab_pin.sym} 660 5500 0 0 {name=l351 lab=core_gate}
C {devices/lab_pin.sym} 700 5500 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 5500 0 0 {name=R1_6
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 5470 0 0 {name=l353 lab=degen}
C {devices/lab_pin.sym} 860 5530 0 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 840 5500 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 6420 0 0 {name=M1_7
W=8
L=1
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
C {devices/lab_pin.sym} 20 6390 0 0 {name=l356 lab=vdd}
C {devices/lab_pin.sym} 20 6450 0 0 {name=l357 lab=core_gate}
C {devices/lab_pin.sym} -20 6420 0 0 {name=l358 lab=vbp}
C {devices/lab_pin.sym} 20 6420 0 0 {name=l359 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 6420 0 0 {name=M2_7
W=8
L=1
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
C {devices/lab_pin.sym} 180 6390 0 0 {name=l360 lab=vdd}
C {devices/lab_pin.sym} 180 6450 0 0 {name=l361 lab=vbp}
C {devices/lab_pin.sym} 140 6420 0 0 {name=l362 lab=vbp}
C {devices/lab_pin.sym} 180 6420 0 0 {name=l363 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 6600 0 0 {name=M3_7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 6570 0 0 {name=l364 lab=core_gate}
C {devices/lab_pin.sym} 20 6630 0 0 {name=l365 lab=vss}
C {devices/lab_pin.sym} -20 6600 0 0 {name=l366 lab=core_gate}
C {devices/lab_pin.sym} 20 6600 0 0 {name=l367 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 6600 0 0 {name=M4_7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 6570 0 0 {name=l368 lab=vbp}
C {devices/lab_pin.sym} 220 6630 0 0 {name=l369 lab=degen}
C {devices/lab_pin.sym} 180 6600 0 0 {name=l370 lab=core_gate}
C {devices/lab_pin.sym} 220 6600 0 0 {name=l371 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 6600 0 0 {name=M5_7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 6570 0 0 {name=l372 lab=vbp}
C {devices/lab_pin.sym} 380 6630 0 0 {name=l373 lab=degen}
C {devices/lab_pin.sym} 340 6600 0 0 {name=l374 lab=core_gate}
C {devices/lab_pin.sym} 380 6600 0 0 {name=l375 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 6600 0 0 {name=M6_7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 6570 0 0 {name=l376 lab=vbp}
C {devices/lab_pin.sym} 540 6630 0 0 {name=l377 lab=degen}
C {devices/lab_pin.sym} 500 6600 0 0 {name=l378 lab=core_gate}
C {devices/lab_pin.sym} 540 6600 0 0 {name=l379 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 6600 0 0 {name=M7_7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 6570 0 0 {name=l380 lab=vbp}
C {devices/lab_pin.sym} 700 6630 0 0 {name=l381 lab=degen}
C {devices/lab_pin.sym} 660 6600 0 0 {name=l382 lab=core_gate}
C {devices/lab_pin.sym} 700 6600 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 6600 0 0 {name=R1_7
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 6570 0 0 {name=l384 lab=degen}
C {devices/lab_pin.sym} 860 6630 0 0 {name=l385 lab=vss}
C {devices/lab_pin.sym} 840 6600 0 0 {name=l386 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 7520 0 0 {name=M1_8
W=8
L=1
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
C {devices/lab_pin.sym} 20 7490 0 0 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 20 7550 0 0 {name=l388 lab=core_gate}
C {devices/lab_pin.sym} -20 7520 0 0 {name=l389 lab=vbp}
C {devices/lab_pin.sym} 20 7520 0 0 {name=l390 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 7520 0 0 {name=M2_8
W=8
L=1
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
C {devices/lab_pin.sym} 180 7490 0 0 {name=l391 lab=vdd}
C {devices/lab_pin.sym} 180 7550 0 0 {name=l392 lab=vbp}
C {devices/lab_pin.sym} 140 7520 0 0 {name=l393 lab=vbp}
C {devices/lab_pin.sym} 180 7520 0 0 {name=l394 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 7700 0 0 {name=M3_8
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 7670 0 0 {name=l395 lab=core_gate}
C {devices/lab_pin.sym} 20 7730 0 0 {name=l396 lab=vss}
C {devices/lab_pin.sym} -20 7700 0 0 {name=l397 lab=core_gate}
C {devices/lab_pin.sym} 20 7700 0 0 {name=l398 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 7700 0 0 {name=M4_8
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 7670 0 0 {name=l399 lab=vbp}
C {devices/lab_pin.sym} 220 7730 0 0 {name=l400 lab=degen}
C {devices/lab_pin.sym} 180 7700 0 0 {name=l401 lab=core_gate}
C {devices/lab_pin.sym} 220 7700 0 0 {name=l402 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 7700 0 0 {name=M5_8
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 7670 0 0 {name=l403 lab=vbp}
C {devices/lab_pin.sym} 380 7730 0 0 {name=l404 lab=degen}
C {devices/lab_pin.sym} 340 7700 0 0 {name=l405 lab=core_gate}
C {devices/lab_pin.sym} 380 7700 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 7700 0 0 {name=M6_8
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 7670 0 0 {name=l407 lab=vbp}
C {devices/lab_pin.sym} 540 7730 0 0 {name=l408 lab=degen}
C {devices/lab_pin.sym} 500 7700 0 0 {name=l409 lab=core_gate}
C {devices/lab_pin.sym} 540 7700 0 0 {name=l410 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 7700 0 0 {name=M7_8
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 700 7670 0 0 {name=l411 lab=vbp}
C {devices/lab_pin.sym} 700 7730 0 0 {name=l412 lab=degen}
C {devices/lab_pin.sym} 660 7700 0 0 {name=l413 lab=core_gate}
C {devices/lab_pin.sym} 700 7700 0 0 {name=l414 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 7700 0 0 {name=R1_8
W=1.41
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 7670 0 0 {name=l415 lab=degen}
C {devices/lab_pin.sym} 860 7730 0 0 {name=l416 lab=vss}
C {devices/lab_pin.sym} 840 7700 0 0 {name=l417 lab=vss}
