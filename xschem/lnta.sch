v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-gate input at L 0.35, whose ro keeps the signal current out of the fold node and raises Rout.
1/(gm+gmb) sets Zin near 33 ohm at tt and 39 ohm at ss_cold} -60 -560 0 0 0.2 0.2 {}
T {fold source, 97.6 units, cascoded by MFC so that the fold node stays high-ohmic} 240 -600 0 0 0.2 0.2 {}
T {PMOS sources drop 0.2 V on res_high_po (ML1 0.1 V), so their noise is near 4kT/R and the mirrors match} 240 -640 0 0 0.2 0.2 {}
T {cascode and load carry 22.4 units, so MC keeps a quarter of its current at the -28 dBm peak
at ss_cold, where Gm is highest and the current lowest. A peak beyond it is held on the fold node
for tens of picoseconds, well inside a tap. Their drains sit on iout,
so both are as narrow as the ff_hot headroom allows} 560 -600 0 0 0.2 0.2 {}
T {local reference, 60 uA: it slews the 2.6 pF of PMOS gates within the bias wait.
vbn comes through 60 kohm and 1 pF to keep the readouts' kick off the mirrors.
MBF shorts the 60 kohm while clear is held, so the mirrors start with the bias core
and not some 200 ns after it (doc/notes/lnta-clear.md)} -700 -580 0 0 0.2 0.2 {}
T {fold cascode gate: lvt diode near MFC's current density under res_high_po.
The drop keeps MF and MFC over 100 mV at every corner} -700 -100 0 0 0.2 0.2 {}
T {NMOS cascode gate: lvt diode, L 1 for matching, over a divider from vcm. vcm carries no threshold
or resistor corner, so MCG keeps about 100 mV over its Vdsat at ff as at ss (doc/notes/lnta-gm-ff.md)} -700 160 0 0 0.2 0.2 {}
T {common-mode loop: iout is sensed through 200 kohm, which keeps the OTA off iout, by a 20 uA lvt OTA
that drives the common-gate gate. The 20 pF on the gate is the dominant pole. drive and vg
are tied by the level above, so that a probe can open the loop there} -60 160 0 0 0.2 0.2 {}
T {clear: iout is tied to the gate, so the stage biases itself as a diode, and the sense input is held
at vcm, so that the loop starts from zero error when clear falls} 560 160 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} -460 -520 0 0 {name=RVF W=0.35 L=57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 -550 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} -460 -490 0 0 {name=l2 lab=vbnf}
C {devices/lab_pin.sym} -480 -520 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -520 0 0 {name=CVF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -550 0 0 {name=l4 lab=vbnf}
C {devices/lab_pin.sym} -360 -490 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -260 -520 0 0 {name=MBF W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -240 -550 0 0 {name=lbf1 lab=vbn}
C {devices/lab_pin.sym} -280 -520 0 0 {name=lbf2 lab=clear}
C {devices/lab_pin.sym} -240 -490 0 0 {name=lbf3 lab=vbnf}
C {devices/lab_pin.sym} -240 -520 0 0 {name=lbf4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MR1 W=29.3 L=1 nf=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l6 lab=vbpl}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l7 lab=vbnf}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -420 0 0 {name=MR2 W=15 L=0.5 nf=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -450 0 0 {name=l10 lab=sr2}
C {devices/lab_pin.sym} -620 -420 0 0 {name=l11 lab=vbpl}
C {devices/lab_pin.sym} -580 -390 0 0 {name=l12 lab=vbpl}
C {devices/lab_pin.sym} -580 -420 0 0 {name=l13 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -460 -420 0 0 {name=RR2 W=0.35 L=9 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} -460 -450 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -460 -390 0 0 {name=l15 lab=sr2}
C {devices/lab_pin.sym} -480 -420 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -460 -120 0 0 {name=RPC W=0.35 L=26.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 -150 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -460 -90 0 0 {name=l18 lab=npc}
C {devices/lab_pin.sym} -480 -120 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -60 0 0 {name=MR4 W=2.0 L=0.35 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -90 0 0 {name=l20 lab=npc}
C {devices/lab_pin.sym} -620 -60 0 0 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} -580 -30 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} -580 -60 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 20 0 0 {name=MR3 W=10 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -10 0 0 {name=l24 lab=vbpc}
C {devices/lab_pin.sym} -620 20 0 0 {name=l25 lab=vbnf}
C {devices/lab_pin.sym} -580 50 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -580 20 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 220 0 0 {name=MR5 W=5.6 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 190 0 0 {name=l28 lab=sr5}
C {devices/lab_pin.sym} -620 220 0 0 {name=l29 lab=vbpl}
C {devices/lab_pin.sym} -580 250 0 0 {name=l30 lab=vbc}
C {devices/lab_pin.sym} -580 220 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -460 180 0 0 {name=RR5 W=0.35 L=8.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 150 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -460 210 0 0 {name=l33 lab=sr5}
C {devices/lab_pin.sym} -480 180 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 320 0 0 {name=MR6 W=9.2 L=1 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 290 0 0 {name=l35 lab=vbc}
C {devices/lab_pin.sym} -620 320 0 0 {name=l36 lab=vbc}
C {devices/lab_pin.sym} -580 350 0 0 {name=l37 lab=nbs}
C {devices/lab_pin.sym} -580 320 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -460 320 0 0 {name=RBS W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -460 290 0 0 {name=l39 lab=nbs}
C {devices/lab_pin.sym} -460 350 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -480 320 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -380 320 0 0 {name=RBV W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -380 290 0 0 {name=lbv1 lab=vcm}
C {devices/lab_pin.sym} -380 350 0 0 {name=lbv2 lab=nbs}
C {devices/lab_pin.sym} -400 320 0 0 {name=lbv3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 320 0 0 {name=CBC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 290 0 0 {name=l42 lab=vbc}
C {devices/lab_pin.sym} -300 350 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -60 0 0 {name=CBPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -90 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l45 lab=vbpc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MCG W=450 L=0.35 nf=90 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l46 lab=nf}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l47 lab=vg}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l48 lab=rf_in}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MF W=500 L=0.5 nf=100 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l50 lab=sf}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l51 lab=vbpl}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l52 lab=fd}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 420 -540 0 0 {name=RF W=9.9 L=1.73 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l55 lab=sf}
C {devices/lab_pin.sym} 400 -540 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -380 0 0 {name=MFC W=200 L=0.35 nf=20 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 0 {name=l57 lab=fd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l58 lab=vbpc}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l59 lab=nf}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MC W=64 L=0.25 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l61 lab=iout}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l62 lab=vbc}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l63 lab=nf}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=ML1 W=100 L=0.5 nf=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l65 lab=sl}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l66 lab=vbplb}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l67 lab=nl}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 720 -500 0 0 {name=RL W=6.42 L=3.66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l70 lab=sl}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=ML2 W=34 L=0.35 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l72 lab=nl}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l73 lab=vbpo}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l74 lab=iout}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -200 0 0 {name=CDEC model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l76 lab=vg}
C {devices/lab_pin.sym} -100 -170 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -40 300 0 0 {name=RS W=0.35 L=190 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -40 270 0 0 {name=l78 lab=sense}
C {devices/lab_pin.sym} -40 330 0 0 {name=l79 lab=lp}
C {devices/lab_pin.sym} -60 300 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 60 300 0 0 {name=MCS W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 270 0 0 {name=l81 lab=lp}
C {devices/lab_pin.sym} 40 300 0 0 {name=l82 lab=clear}
C {devices/lab_pin.sym} 80 330 0 0 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 80 300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MOT W=16 L=1 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 220 290 0 0 {name=l87 lab=ntail}
C {devices/lab_pin.sym} 220 260 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 360 0 0 {name=MO1 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 330 0 0 {name=l89 lab=ntail}
C {devices/lab_pin.sym} 120 360 0 0 {name=l90 lab=lp}
C {devices/lab_pin.sym} 160 390 0 0 {name=l91 lab=nmir}
C {devices/lab_pin.sym} 160 360 0 0 {name=l92 lab=ntail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 360 0 0 {name=MO2 W=4 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l93 lab=ntail}
C {devices/lab_pin.sym} 280 360 0 0 {name=l94 lab=vcm}
C {devices/lab_pin.sym} 320 390 0 0 {name=l95 lab=drive}
C {devices/lab_pin.sym} 320 360 0 0 {name=l96 lab=ntail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 460 0 0 {name=MO3 W=4 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 430 0 0 {name=l97 lab=nmir}
C {devices/lab_pin.sym} 120 460 0 0 {name=l98 lab=nmir}
C {devices/lab_pin.sym} 160 490 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 160 460 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 460 0 0 {name=MO4 W=4 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l101 lab=drive}
C {devices/lab_pin.sym} 280 460 0 0 {name=l102 lab=nmir}
C {devices/lab_pin.sym} 320 490 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 320 460 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 280 0 0 {name=MCL W=6 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l105 lab=iout}
C {devices/lab_pin.sym} 680 280 0 0 {name=l106 lab=clear}
C {devices/lab_pin.sym} 720 310 0 0 {name=l107 lab=vg}
C {devices/lab_pin.sym} 720 280 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 560 0 0 {name=MI1 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 530 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} -620 560 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} -580 590 0 0 {name=l111 lab=en_n}
C {devices/lab_pin.sym} -580 560 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 660 0 0 {name=MI2 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 630 0 0 {name=l113 lab=en_n}
C {devices/lab_pin.sym} -620 660 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} -580 690 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} -580 660 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 560 0 0 {name=MPD1 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 530 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -420 560 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} -380 590 0 0 {name=l119 lab=vbpl}
C {devices/lab_pin.sym} -380 560 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 560 0 0 {name=MPD2 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 530 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -270 560 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} -230 590 0 0 {name=l123 lab=vbpc}
C {devices/lab_pin.sym} -230 560 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 680 0 0 {name=MPD3 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 650 0 0 {name=l125 lab=vg}
C {devices/lab_pin.sym} -420 680 0 0 {name=l126 lab=en_n}
C {devices/lab_pin.sym} -380 710 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} -380 680 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 680 0 0 {name=MPD4 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 650 0 0 {name=l129 lab=vbc}
C {devices/lab_pin.sym} -270 680 0 0 {name=l130 lab=en_n}
C {devices/lab_pin.sym} -230 710 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} -230 680 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 600 560 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l133 lab=iout}
C {devices/lab_pin.sym} 600 590 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 700 560 0 0 {name=CW2 value=30f m=1}
C {devices/lab_pin.sym} 700 530 0 0 {name=l135 lab=nf}
C {devices/lab_pin.sym} 700 590 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 800 560 0 0 {name=CW3 value=20f m=1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l137 lab=rf_in}
C {devices/lab_pin.sym} 800 590 0 0 {name=l138 lab=vss}
T {load cascode gate from vcm: MRV in weak inversion sits about one threshold under nvs,
and RPO lifts its gate by 0.1 to 0.2 V, so ML2 keeps room for iout's -28 dBm peak whatever the
supply, and ML1 takes the rest. MRV is wide and its body at its source, so it still conducts at ss_cold.
vbpo cannot rise above MRV's source, so nvs sits 0.1 V over vcm (MRL's 11 uA less MRV's on RVS)
to let vbpo reach vcm at ff_hot. The excess flows into vcm, about what RBV draws from it} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -140 0 0 {name=MRV W=40 L=0.35 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l139 lab=nvs}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l140 lab=npo}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l141 lab=vbpo}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l142 lab=nvs}
C {sky130_fd_pr/res_high_po.sym} 340 -140 0 0 {name=RPO W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l143 lab=vbpo}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l144 lab=npo}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=MR7 W=2.5 L=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l146 lab=npo}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l147 lab=vbnf}
C {devices/lab_pin.sym} 220 10 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -140 0 0 {name=MRL W=2.5 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 0 {name=lrl1 lab=srl}
C {devices/lab_pin.sym} 880 -140 0 0 {name=lrl2 lab=vbplb}
C {devices/lab_pin.sym} 920 -110 0 0 {name=lrl3 lab=nvs}
C {devices/lab_pin.sym} 920 -140 0 0 {name=lrl4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1040 -200 0 0 {name=RRL W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=lrl5 lab=vdd}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=lrl6 lab=srl}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=lrl7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 -60 0 0 {name=RVS W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -90 0 0 {name=lrl8 lab=nvs}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=lrl9 lab=vcm}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=lrl10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -140 0 0 {name=CBPO model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l150 lab=vbpo}
C {devices/lab_pin.sym} 440 -110 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 680 0 0 {name=MPD5 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 650 0 0 {name=l152 lab=vbpo}
C {devices/lab_pin.sym} -120 680 0 0 {name=l153 lab=en_n}
C {devices/lab_pin.sym} -80 710 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} -80 680 0 0 {name=l155 lab=vss}
T {load source reference: ML1 has its own diode, 22.4 uA and 0.11 V on its resistors, so it gives
ML2 the room at 1.62 V and 125 C. Its gate is decoupled, where a shared gate with MF let the fold
node's swing modulate the load current} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MR8 W=11.2 L=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 110 0 0 {name=l156 lab=vbplb}
C {devices/lab_pin.sym} 180 140 0 0 {name=l157 lab=vbnf}
C {devices/lab_pin.sym} 220 170 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 220 140 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MR9 W=5 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l160 lab=sr9}
C {devices/lab_pin.sym} 180 60 0 0 {name=l161 lab=vbplb}
C {devices/lab_pin.sym} 220 90 0 0 {name=l162 lab=vbplb}
C {devices/lab_pin.sym} 220 60 0 0 {name=l163 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 340 40 0 0 {name=RR9 W=0.35 L=9 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 340 10 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 340 70 0 0 {name=l165 lab=sr9}
C {devices/lab_pin.sym} 320 40 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 40 0 0 {name=CBPL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 10 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 440 70 0 0 {name=l168 lab=vbplb}
C {sky130_fd_pr/pfet_01v8.sym} 50 560 0 0 {name=MPD6 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 530 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 30 560 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 70 590 0 0 {name=l171 lab=vbplb}
C {devices/lab_pin.sym} 70 560 0 0 {name=l172 lab=vdd}
