v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-capacitor resistor between degen and vss} -600 -1100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -650 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -620 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -590 0 0 {name=p4 lab=ck}
C {devices/iopin.sym} -600 -560 0 0 {name=p5 lab=degen}
C {devices/opin.sym} -600 -530 0 0 {name=p6 lab=core_en}
T {input polarities} -300 -700 0 0 0.2 0.2 {}
T {PMOS are high-Vt: at ff, 1.98 V, 125 C regular ones leak up to 2.2 uA in power-down} -600 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -520 0 0 {name=MI1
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
C {devices/lab_pin.sym} -280 -550 0 0 {name=l1 lab=ck_b}
C {devices/lab_pin.sym} -320 -520 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} -280 -490 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -520 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -620 0 0 {name=MI2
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} -280 -650 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -320 -620 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} -280 -590 0 0 {name=l7 lab=ck_b}
C {devices/lab_pin.sym} -280 -620 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -160 -520 0 0 {name=MI3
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
C {devices/lab_pin.sym} -140 -550 0 0 {name=l9 lab=en_b}
C {devices/lab_pin.sym} -180 -520 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} -140 -490 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -140 -520 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -160 -620 0 0 {name=MI4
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} -140 -650 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -180 -620 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -140 -590 0 0 {name=l15 lab=en_b}
C {devices/lab_pin.sym} -140 -620 0 0 {name=l16 lab=vdd}
T {non-overlapping phases} 0 -960 0 0 0.2 0.2 {}
T {Each NOR waits for the other phase's switch gates to fall, so the capacitors swap\nafter three gate delays (100 to 200 ps). The core sees degen rise faster while no\ncapacitor is on it, which moves the averaged resistor by about 0.05% per 10 ps of gap,\nso these gates are sized for speed.} 0 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MA1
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
C {devices/lab_pin.sym} 20 -550 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -520 0 0 {name=MA2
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
C {devices/lab_pin.sym} 120 -550 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 120 -490 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 -520 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -720 0 0 {name=MA3
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l26 lab=ck}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l27 lab=na}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -620 0 0 {name=MA4
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l29 lab=na}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l30 lab=d2}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l31 lab=p1}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 -520 0 0 {name=MA5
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
C {devices/lab_pin.sym} 240 -550 0 0 {name=l33 lab=p1_b}
C {devices/lab_pin.sym} 200 -520 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 240 -490 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 240 -520 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -620 0 0 {name=MA6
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 240 -650 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l38 lab=p1}
C {devices/lab_pin.sym} 240 -590 0 0 {name=l39 lab=p1_b}
C {devices/lab_pin.sym} 240 -620 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -520 0 0 {name=MA7
W=6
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
C {devices/lab_pin.sym} 380 -550 0 0 {name=l41 lab=d1}
C {devices/lab_pin.sym} 340 -520 0 0 {name=l42 lab=p1_b}
C {devices/lab_pin.sym} 380 -490 0 0 {name=l43 lab=da}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -420 0 0 {name=MA8
W=6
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
C {devices/lab_pin.sym} 380 -450 0 0 {name=l45 lab=da}
C {devices/lab_pin.sym} 340 -420 0 0 {name=l46 lab=run}
C {devices/lab_pin.sym} 380 -390 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 -620 0 0 {name=MA9
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 340 -620 0 0 {name=l50 lab=p1_b}
C {devices/lab_pin.sym} 380 -590 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -620 0 0 {name=MA10
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 500 -650 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 460 -620 0 0 {name=l54 lab=run}
C {devices/lab_pin.sym} 500 -590 0 0 {name=l55 lab=d1}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -520 0 0 {name=MB1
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
C {devices/lab_pin.sym} 720 -550 0 0 {name=l57 lab=p2}
C {devices/lab_pin.sym} 680 -520 0 0 {name=l58 lab=ck_b}
C {devices/lab_pin.sym} 720 -490 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -520 0 0 {name=MB2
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
C {devices/lab_pin.sym} 820 -550 0 0 {name=l61 lab=p2}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 820 -490 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -720 0 0 {name=MB3
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 -750 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 680 -720 0 0 {name=l66 lab=ck_b}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l67 lab=nb}
C {devices/lab_pin.sym} 720 -720 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -620 0 0 {name=MB4
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 -650 0 0 {name=l69 lab=nb}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l70 lab=d1}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l71 lab=p2}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 -520 0 0 {name=MB5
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
C {devices/lab_pin.sym} 940 -550 0 0 {name=l73 lab=p2_b}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l74 lab=p2}
C {devices/lab_pin.sym} 940 -490 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 940 -520 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 -620 0 0 {name=MB6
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 940 -650 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 900 -620 0 0 {name=l78 lab=p2}
C {devices/lab_pin.sym} 940 -590 0 0 {name=l79 lab=p2_b}
C {devices/lab_pin.sym} 940 -620 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -520 0 0 {name=MB7
W=6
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
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l81 lab=d2}
C {devices/lab_pin.sym} 1040 -520 0 0 {name=l82 lab=p2_b}
C {devices/lab_pin.sym} 1080 -490 0 0 {name=l83 lab=db}
C {devices/lab_pin.sym} 1080 -520 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -420 0 0 {name=MB8
W=6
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
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l85 lab=db}
C {devices/lab_pin.sym} 1040 -420 0 0 {name=l86 lab=run}
C {devices/lab_pin.sym} 1080 -390 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 -620 0 0 {name=MB9
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1040 -620 0 0 {name=l90 lab=p2_b}
C {devices/lab_pin.sym} 1080 -590 0 0 {name=l91 lab=d2}
C {devices/lab_pin.sym} 1080 -620 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 -620 0 0 {name=MB10
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -650 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1160 -620 0 0 {name=l94 lab=run}
C {devices/lab_pin.sym} 1200 -590 0 0 {name=l95 lab=d2}
C {devices/lab_pin.sym} 1200 -620 0 0 {name=l96 lab=vdd}
T {drivers: with run low both phases stay high, which shorts degen and\nboth capacitors to vss in power-down and while the clock is lost} 360 -340 0 0 0.2 0.2 {}
T {switches} 0 -160 0 0 0.2 0.2 {}
T {W 8 keeps the drop of the charging current across Ron, which lowers the charge\neach capacitor takes, at 0.4 to 0.5% of degen over the corners. Drains on the top plates,\nwhere their junctions add to Cr} 0 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSA
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l97 lab=top_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l98 lab=d1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l99 lab=degen}
C {devices/lab_pin.sym} 20 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MDA
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l101 lab=top_a}
C {devices/lab_pin.sym} 100 0 0 0 {name=l102 lab=d2}
C {devices/lab_pin.sym} 140 30 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSB
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l105 lab=top_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l106 lab=d2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l107 lab=degen}
C {devices/lab_pin.sym} 320 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MDB
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l109 lab=top_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l110 lab=d1}
C {devices/lab_pin.sym} 440 30 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l112 lab=vss}
T {Cr, 522 fF at tt. The averaged benches give the same size\nin bench/bias_average.spice} 600 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CRA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l113 lab=top_a}
C {devices/lab_pin.sym} 600 30 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CRB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l115 lab=top_b}
C {devices/lab_pin.sym} 700 30 0 0 {name=l116 lab=vss}
T {reservoir, 1.94 pF. A larger one shorts the degeneration above the core's own\npoles, where the K = 4 side wins and the constant-gm loop rings: with the loads of\nnotchrx_core, 4 pF gives 0.6 dB of peaking on vbn and 6 pF 3.6 dB} 900 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l117 lab=degen}
C {devices/lab_pin.sym} 900 30 0 0 {name=l118 lab=vss}
T {clock detector} -600 200 0 0 0.2 0.2 {}
T {Each rising edge of ck discharges idle through MK5 and MK6 for three inverter delays.\nWithout edges MK7 raises idle within about 100 ns, clock_ok falls and the core is held off.\nidle starts high, so the core waits for the first edge after en.} -600 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 440 0 0 {name=MK1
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
C {devices/lab_pin.sym} -580 410 0 0 {name=l119 lab=ck_d}
C {devices/lab_pin.sym} -620 440 0 0 {name=l120 lab=ck_b}
C {devices/lab_pin.sym} -580 470 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} -580 440 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -600 340 0 0 {name=MK2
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} -580 310 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -620 340 0 0 {name=l124 lab=ck_b}
C {devices/lab_pin.sym} -580 370 0 0 {name=l125 lab=ck_d}
C {devices/lab_pin.sym} -580 340 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -480 440 0 0 {name=MK3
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
C {devices/lab_pin.sym} -460 410 0 0 {name=l127 lab=ck_db}
C {devices/lab_pin.sym} -500 440 0 0 {name=l128 lab=ck_d}
C {devices/lab_pin.sym} -460 470 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} -460 440 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -480 340 0 0 {name=MK4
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} -460 310 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} -500 340 0 0 {name=l132 lab=ck_d}
C {devices/lab_pin.sym} -460 370 0 0 {name=l133 lab=ck_db}
C {devices/lab_pin.sym} -460 340 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -340 440 0 0 {name=MK5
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
C {devices/lab_pin.sym} -320 410 0 0 {name=l135 lab=idle}
C {devices/lab_pin.sym} -360 440 0 0 {name=l136 lab=ck}
C {devices/lab_pin.sym} -320 470 0 0 {name=l137 lab=idle_stack}
C {devices/lab_pin.sym} -320 440 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -340 540 0 0 {name=MK6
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
C {devices/lab_pin.sym} -320 510 0 0 {name=l139 lab=idle_stack}
C {devices/lab_pin.sym} -360 540 0 0 {name=l140 lab=ck_db}
C {devices/lab_pin.sym} -320 570 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} -320 540 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 340 0 0 {name=MK7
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
C {devices/lab_pin.sym} -180 310 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} -220 340 0 0 {name=l144 lab=en_b}
C {devices/lab_pin.sym} -180 370 0 0 {name=l145 lab=idle}
C {devices/lab_pin.sym} -180 340 0 0 {name=l146 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -80 340 0 0 {name=MK8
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} -60 310 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} -100 340 0 0 {name=l148 lab=en}
C {devices/lab_pin.sym} -60 370 0 0 {name=l149 lab=idle}
C {devices/lab_pin.sym} -60 340 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 440 0 0 {name=CDET model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 410 0 0 {name=l151 lab=idle}
C {devices/lab_pin.sym} 40 470 0 0 {name=l152 lab=vss}
T {clock_ok = en and not idle} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MR1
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
C {devices/lab_pin.sym} 220 510 0 0 {name=l153 lab=clock_ok}
C {devices/lab_pin.sym} 180 540 0 0 {name=l154 lab=en_b}
C {devices/lab_pin.sym} 220 570 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 220 540 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MR2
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
C {devices/lab_pin.sym} 320 510 0 0 {name=l157 lab=clock_ok}
C {devices/lab_pin.sym} 280 540 0 0 {name=l158 lab=idle}
C {devices/lab_pin.sym} 320 570 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 320 540 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 340 0 0 {name=MR3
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 180 340 0 0 {name=l162 lab=en_b}
C {devices/lab_pin.sym} 220 370 0 0 {name=l163 lab=nr}
C {devices/lab_pin.sym} 220 340 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 440 0 0 {name=MR4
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l165 lab=nr}
C {devices/lab_pin.sym} 180 440 0 0 {name=l166 lab=idle}
C {devices/lab_pin.sym} 220 470 0 0 {name=l167 lab=clock_ok}
C {devices/lab_pin.sym} 220 440 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 540 0 0 {name=MR5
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
C {devices/lab_pin.sym} 460 510 0 0 {name=l169 lab=stop}
C {devices/lab_pin.sym} 420 540 0 0 {name=l170 lab=clock_ok}
C {devices/lab_pin.sym} 460 570 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 460 540 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 440 0 0 {name=MR6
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 460 410 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 420 440 0 0 {name=l174 lab=clock_ok}
C {devices/lab_pin.sym} 460 470 0 0 {name=l175 lab=stop}
C {devices/lab_pin.sym} 460 440 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 540 0 0 {name=MR7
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
C {devices/lab_pin.sym} 600 510 0 0 {name=l177 lab=run}
C {devices/lab_pin.sym} 560 540 0 0 {name=l178 lab=stop}
C {devices/lab_pin.sym} 600 570 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 600 540 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 440 0 0 {name=MR8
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 600 410 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 560 440 0 0 {name=l182 lab=stop}
C {devices/lab_pin.sym} 600 470 0 0 {name=l183 lab=run}
C {devices/lab_pin.sym} 600 440 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=MR9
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
C {devices/lab_pin.sym} 740 510 0 0 {name=l185 lab=core_en}
C {devices/lab_pin.sym} 700 540 0 0 {name=l186 lab=stop}
C {devices/lab_pin.sym} 740 570 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 740 540 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 440 0 0 {name=MR10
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
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 700 440 0 0 {name=l190 lab=stop}
C {devices/lab_pin.sym} 740 470 0 0 {name=l191 lab=core_en}
C {devices/lab_pin.sym} 740 440 0 0 {name=l192 lab=vdd}
