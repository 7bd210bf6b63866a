v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider at 0.31*vdd, about 15 uA, opened in power-down} -600 -420 0 0 0.25 0.25 {}
T {0.5 pF on the tap keeps divider noise out of the loop} -600 -160 0 0 0.2 0.2 {}
T {two stages: the sampler pushes up to 20 uA of DC into vcm, and a plain 5T
follower (Zout near 2/gm, about 5 kohm) would move vcm by 100 mV} -100 -460 0 0 0.2 0.2 {}
T {first stage: lvt PMOS pair at 12 uA a side, the inputs sit near 0.5 V. The tail slews
the Miller capacitor at 6 V/us, so the start-up overshoot of vcm is gone before clear falls} -100 -400 0 0 0.2 0.2 {}
T {output: lvt NMOS sink at the mirror's current density, 240 uA PMOS source. Once clear
falls the sampler draws 40 to 60 uA from vcm, and the sink must give that up without
losing its gm, so vcm is back within 1 mV some 100 ns later} 300 -400 0 0 0.2 0.2 {}
T {Miller 4 pF sets the crossover at 3 to 5 MHz, below the output pole that
17 pF of decoupling makes with the sink's gm (68 degrees or more)} 300 -360 0 0 0.2 0.2 {}
T {17 pF on vcm absorbs the lift and discharge charge of each window} 600 -300 0 0 0.2 0.2 {}
T {sense is the feedback input, tied to vcm at the sampler by the level above} 600 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -540 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -700 -510 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -700 -480 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -700 -450 0 0 {name=p6 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} -500 -320 0 0 {name=MPS W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -350 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -520 -320 0 0 {name=l2 lab=en_n}
C {devices/lab_pin.sym} -480 -290 0 0 {name=l3 lab=ntop}
C {devices/lab_pin.sym} -480 -320 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -480 -220 0 0 {name=RT W=0.35 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -250 0 0 {name=l5 lab=ntop}
C {devices/lab_pin.sym} -480 -190 0 0 {name=l6 lab=vdiv}
C {devices/lab_pin.sym} -500 -220 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -480 -100 0 0 {name=RB W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l8 lab=vdiv}
C {devices/lab_pin.sym} -480 -70 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -500 -100 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -100 0 0 {name=CF model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -130 0 0 {name=l11 lab=vdiv}
C {devices/lab_pin.sym} -360 -70 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=MT W=19.2 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l15 lab=ntail}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 W=10 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l17 lab=ntail}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l18 lab=sense}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l19 lab=nmir}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l20 lab=ntail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -160 0 0 {name=M2 W=10 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l21 lab=ntail}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l22 lab=vdiv}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l23 lab=nx}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l24 lab=ntail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M3 W=12 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l25 lab=nmir}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l26 lab=nmir}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M4 W=12 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l29 lab=nx}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l30 lab=nmir}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M6 W=192 L=1 nf=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -40 0 0 {name=M5 W=240 L=1 nf=24 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l52 lab=nx}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 60 0 0 {name=CC model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 30 0 0 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 300 90 0 0 {name=l56 lab=nx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CDEC model=cap_mim_m3_1 W=92 L=92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l33 lab=vcm}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MPX W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l57 lab=nx}
C {devices/lab_pin.sym} 180 200 0 0 {name=l58 lab=en_n}
C {devices/lab_pin.sym} 220 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 100 0 0 {name=MI1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -520 100 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} -480 130 0 0 {name=l37 lab=en_n}
C {devices/lab_pin.sym} -480 100 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=MI2 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l39 lab=en_n}
C {devices/lab_pin.sym} -520 200 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} -480 230 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} -480 200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 100 0 0 {name=MPO W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 70 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 330 100 0 0 {name=l44 lab=en_n}
C {devices/lab_pin.sym} 370 130 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 370 100 0 0 {name=l46 lab=vss}
