v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-gate input, 1/(gm+gmb) near 40 ohm at 2.1 mA} -60 -520 0 0 0.25 0.25 {}
T {W 200 keeps Vdsat near 0.11 V so nf can sit low} 40 -260 0 0 0.2 0.2 {}
T {fold source takes 1.2 mA, so the cascode and load stay small on iout.
The PMOS sources drop 0.2 V on res_high_po: degenerated, each adds noise
near 4kT/R instead of 4kT*gm, and the mirrors match better} 240 -520 0 0 0.2 0.2 {}
T {cascode and cascoded load carry 0.9 mA: the -28 dBm signal current (0.31 mA peak) never turns them off.
Both are kept narrow, because their drains sit on iout} 560 -520 0 0 0.2 0.2 {}
T {iout parasitic, the charge that moves between taps: 104 fF at tt and 114 fF at ff_hot
(bench/s11.sp, iout_cp_ff, every switch open), of which this cell gives about 48 fF
(cascode and load cascode drains, clear switch, sense resistor, 10 fF of wire) and the
sampler 56 fF (eight switch drains, 15 fF of bus). The budget is 80 fF, 4% of Cs at
cap low; the excess is on the pending list} 560 -300 0 0 0.2 0.2 {}
T {local reference, 20 uA from two bias units} -700 -520 0 0 0.25 0.25 {}
T {load cascode gate: an lvt diode at the cascode's current density, lowered by
0.35 V on res_high_po, which is the room left for the load source's Vdsat} -700 -100 0 0 0.2 0.2 {}
T {cascode gate: Vgs plus 0.25 V on res_high_po, so nf clears the CG's Vdsat.
Both cascode gates are decoupled by 1 pF: the resistors' noise would
otherwise reach iout through the cascodes' gate-source capacitance} -700 160 0 0 0.2 0.2 {}
T {common-mode loop: iout is sensed through a 100 kohm, 0.2 pF low-pass (8 MHz) and
compared with vcm. The OTA (1 uA tail) drives the CG gate, whose 10 pF decoupling
sets the dominant pole, near 2 MHz crossover with the sampler's 250 ohm average load.
The OTA output (drive) and the CG gate (vg) are separate ports, tied by the level
above, so that a loop-gain probe can open every path of the loop at one point.} -60 160 0 0 0.2 0.2 {}
T {clear: iout is tied to the CG gate, so the stage biases itself as a diode with
no current into vcm. The gate keeps that voltage on release and the loop only trims.} 560 160 0 0 0.2 0.2 {}
T {power-down: every path is cut by a regular-Vt device} -700 480 0 0 0.2 0.2 {}
T {estimated wire loads} 560 480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -540 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -800 -510 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -800 -480 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -800 -450 0 0 {name=p6 lab=rf_in}
C {devices/opin.sym} -800 -420 0 0 {name=p7 lab=iout}
C {devices/ipin.sym} -800 -390 0 0 {name=p8 lab=sense}
C {devices/ipin.sym} -800 -360 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -800 -330 0 0 {name=p10 lab=clear}
C {devices/opin.sym} -800 -300 0 0 {name=p11 lab=drive}
C {devices/iopin.sym} -800 -270 0 0 {name=p12 lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MR1 W=10 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l1 lab=vbpl}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -420 0 0 {name=MR2 W=5 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -450 0 0 {name=l5 lab=sr2}
C {devices/lab_pin.sym} -620 -420 0 0 {name=l6 lab=vbpl}
C {devices/lab_pin.sym} -580 -390 0 0 {name=l7 lab=vbpl}
C {devices/lab_pin.sym} -580 -420 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -460 -120 0 0 {name=RPC W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 -150 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} -460 -90 0 0 {name=l110 lab=npc}
C {devices/lab_pin.sym} -480 -120 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 20 0 0 {name=MR3 W=5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -10 0 0 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} -620 20 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} -580 50 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -580 20 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -60 0 0 {name=MR4 W=0.42 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -90 0 0 {name=l13 lab=npc}
C {devices/lab_pin.sym} -620 -60 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l15 lab=vbpc}
C {devices/lab_pin.sym} -580 -60 0 0 {name=l16 lab=npc}
C {sky130_fd_pr/pfet_01v8.sym} -600 220 0 0 {name=MR5 W=5 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 190 0 0 {name=l17 lab=sr5}
C {devices/lab_pin.sym} -620 220 0 0 {name=l18 lab=vbpl}
C {devices/lab_pin.sym} -580 250 0 0 {name=l19 lab=vbc}
C {devices/lab_pin.sym} -580 220 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 320 0 0 {name=MR6 W=0.8 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 290 0 0 {name=l21 lab=vbc}
C {devices/lab_pin.sym} -620 320 0 0 {name=l22 lab=vbc}
C {devices/lab_pin.sym} -580 350 0 0 {name=l23 lab=nbs}
C {devices/lab_pin.sym} -580 320 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -460 320 0 0 {name=RBS W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 290 0 0 {name=l25 lab=nbs}
C {devices/lab_pin.sym} -460 350 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -480 320 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MCG W=200 L=0.15 nf=40 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l28 lab=nf}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l29 lab=vg}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l30 lab=rf_in}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MF W=300 L=0.5 nf=60 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l32 lab=sf}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l33 lab=vbpl}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l34 lab=nf}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MC W=28 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l36 lab=iout}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l37 lab=vbc}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l38 lab=nf}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=ML1 W=225 L=0.5 nf=45 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l40 lab=sl}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l41 lab=vbpl}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l42 lab=nl}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=ML2 W=16 L=0.35 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l44 lab=nl}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l45 lab=vbpc}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l46 lab=iout}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -460 -480 0 0 {name=RR2 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 -510 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} -460 -450 0 0 {name=l113 lab=sr2}
C {devices/lab_pin.sym} -480 -480 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -460 180 0 0 {name=RR5 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 150 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} -460 210 0 0 {name=l116 lab=sr5}
C {devices/lab_pin.sym} -480 180 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 -500 0 0 {name=RF W=5.64 L=1.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l119 lab=sf}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -500 0 0 {name=RL W=5.64 L=2.55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l122 lab=sl}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 320 0 0 {name=CBC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 290 0 0 {name=l124 lab=vbc}
C {devices/lab_pin.sym} -300 350 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -60 0 0 {name=CBPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l127 lab=vbpc}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -200 0 0 {name=CDEC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l48 lab=vg}
C {devices/lab_pin.sym} -100 -170 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -40 300 0 0 {name=RS W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -40 270 0 0 {name=l50 lab=sense}
C {devices/lab_pin.sym} -40 330 0 0 {name=l51 lab=lp}
C {devices/lab_pin.sym} -60 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 300 0 0 {name=CS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 270 0 0 {name=l53 lab=lp}
C {devices/lab_pin.sym} 40 330 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MOT W=0.8 L=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 220 290 0 0 {name=l57 lab=ntail}
C {devices/lab_pin.sym} 220 260 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 360 0 0 {name=MO1 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 330 0 0 {name=l59 lab=ntail}
C {devices/lab_pin.sym} 120 360 0 0 {name=l60 lab=lp}
C {devices/lab_pin.sym} 160 390 0 0 {name=l61 lab=nmir}
C {devices/lab_pin.sym} 160 360 0 0 {name=l62 lab=ntail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 360 0 0 {name=MO2 W=2 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l63 lab=ntail}
C {devices/lab_pin.sym} 280 360 0 0 {name=l64 lab=vcm}
C {devices/lab_pin.sym} 320 390 0 0 {name=l65 lab=drive}
C {devices/lab_pin.sym} 320 360 0 0 {name=l66 lab=ntail}
C {sky130_fd_pr/nfet_01v8.sym} 140 460 0 0 {name=MO3 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 430 0 0 {name=l67 lab=nmir}
C {devices/lab_pin.sym} 120 460 0 0 {name=l68 lab=nmir}
C {devices/lab_pin.sym} 160 490 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 160 460 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MO4 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l71 lab=drive}
C {devices/lab_pin.sym} 280 460 0 0 {name=l72 lab=nmir}
C {devices/lab_pin.sym} 320 490 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 320 460 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 280 0 0 {name=MCL W=2 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l75 lab=iout}
C {devices/lab_pin.sym} 680 280 0 0 {name=l76 lab=clear}
C {devices/lab_pin.sym} 720 310 0 0 {name=l77 lab=vg}
C {devices/lab_pin.sym} 720 280 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 560 0 0 {name=MI1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 530 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} -620 560 0 0 {name=l80 lab=en}
C {devices/lab_pin.sym} -580 590 0 0 {name=l81 lab=en_n}
C {devices/lab_pin.sym} -580 560 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 660 0 0 {name=MI2 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 630 0 0 {name=l83 lab=en_n}
C {devices/lab_pin.sym} -620 660 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} -580 690 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} -580 660 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 560 0 0 {name=MPD1 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 530 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -420 560 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} -380 590 0 0 {name=l89 lab=vbpl}
C {devices/lab_pin.sym} -380 560 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 560 0 0 {name=MPD2 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 530 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -270 560 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} -230 590 0 0 {name=l93 lab=vbpc}
C {devices/lab_pin.sym} -230 560 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 680 0 0 {name=MPD3 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 650 0 0 {name=l95 lab=vg}
C {devices/lab_pin.sym} -420 680 0 0 {name=l96 lab=en_n}
C {devices/lab_pin.sym} -380 710 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} -380 680 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 680 0 0 {name=MPD4 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 650 0 0 {name=l99 lab=vbc}
C {devices/lab_pin.sym} -270 680 0 0 {name=l100 lab=en_n}
C {devices/lab_pin.sym} -230 710 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} -230 680 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 600 560 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l103 lab=iout}
C {devices/lab_pin.sym} 600 590 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 700 560 0 0 {name=CW2 value=30f m=1}
C {devices/lab_pin.sym} 700 530 0 0 {name=l105 lab=nf}
C {devices/lab_pin.sym} 700 590 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 800 560 0 0 {name=CW3 value=20f m=1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l107 lab=rf_in}
C {devices/lab_pin.sym} 800 590 0 0 {name=l108 lab=vss}
