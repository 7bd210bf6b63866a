v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source follower, bulk at source in its own p-well} -120 -190 0 0 0.3 0.3 {}
T {W 20 for gm near 2.5 mS at 150 uA: 0.5 pF settles to 0.5% in 1.2 ns} 60 -120 0 0 0.2 0.2 {}
T {15 bias units (W 5 L 1 each), Vdsat about 0.12 V} 60 80 0 0 0.2 0.2 {}
T {estimated wire loads} -300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=M1
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2
W=75
L=1
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 110 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=l8 lab=vss}
C {devices/capa.sym} -250 230 0 0 {name=C1 value=5f m=1}
C {devices/lab_pin.sym} -250 200 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} -250 260 0 0 {name=l10 lab=vss}
C {devices/capa.sym} -150 230 0 0 {name=C2 value=20f m=1}
C {devices/lab_pin.sym} -150 200 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} -150 260 0 0 {name=l12 lab=vss}
C {devices/iopin.sym} -300 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -300 -70 0 0 {name=p4 lab=in}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=out}
