v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integration switches: lvt W 5, one finger each, drawn in pairs that share a drain on iout.
Charge sampling needs no low Ron, and every um of W adds 0.7 fF to iout (29 fF for the
sampler's share at ff_hot, extracted; W 6 gave 34 fF, W 10 55 fF). Ron at ss_cold is
200 ohm at 0.35 V, 380 ohm at 0.6 V and 1.2 kohm at 0.75 V} -400 -760 0 0 0.2 0.2 {}
T {discharge switches: Ron near 90 ohm at the top-plate level, Ron*Cs about 0.2 ns} -400 -660 0 0 0.2 0.2 {}
T {each Cs is four 16.8 um units (0.575 pF), drawn separately so that mismatch is per unit} -400 -620 0 0 0.2 0.2 {}
T {bottom plates: vss while integrating, lifted to vcm for the readout hold} -400 -580 0 0 0.2 0.2 {}
T {wire and plate loads are not drawn here: simulations take them from the extracted layout} -400 -540 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -700 -670 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -700 -640 0 0 {name=p3 lab=iout}
C {devices/ipin.sym} -700 -610 0 0 {name=p4 lab=g_a0}
C {devices/ipin.sym} -700 -580 0 0 {name=p5 lab=g_a1}
C {devices/ipin.sym} -700 -550 0 0 {name=p6 lab=g_a2}
C {devices/ipin.sym} -700 -520 0 0 {name=p7 lab=g_a3}
C {devices/ipin.sym} -700 -490 0 0 {name=p8 lab=g_b0}
C {devices/ipin.sym} -700 -460 0 0 {name=p9 lab=g_b1}
C {devices/ipin.sym} -700 -430 0 0 {name=p10 lab=g_b2}
C {devices/ipin.sym} -700 -400 0 0 {name=p11 lab=g_b3}
C {devices/ipin.sym} -700 -370 0 0 {name=p12 lab=dis_a}
C {devices/ipin.sym} -700 -340 0 0 {name=p13 lab=dis_b}
C {devices/ipin.sym} -700 -310 0 0 {name=p14 lab=lift_a}
C {devices/ipin.sym} -700 -280 0 0 {name=p15 lab=lift_a_n}
C {devices/ipin.sym} -700 -250 0 0 {name=p16 lab=lift_b}
C {devices/ipin.sym} -700 -220 0 0 {name=p17 lab=lift_b_n}
C {devices/opin.sym} -700 -190 0 0 {name=p18 lab=ia_p}
C {devices/opin.sym} -700 -160 0 0 {name=p19 lab=qa_p}
C {devices/opin.sym} -700 -130 0 0 {name=p20 lab=ia_n}
C {devices/opin.sym} -700 -100 0 0 {name=p21 lab=qa_n}
C {devices/opin.sym} -700 -70 0 0 {name=p22 lab=ib_p}
C {devices/opin.sym} -700 -40 0 0 {name=p23 lab=qb_p}
C {devices/opin.sym} -700 -10 0 0 {name=p24 lab=ib_n}
C {devices/opin.sym} -700 20 0 0 {name=p25 lab=qb_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MSa0 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=ls1a0 lab=iout}
C {devices/lab_pin.sym} -20 -300 0 0 {name=ls2a0 lab=g_a0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=ls3a0 lab=ia_p}
C {devices/lab_pin.sym} 20 -300 0 0 {name=ls4a0 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -180 0 0 {name=MDa0 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 0 {name=ld1a0 lab=ia_p}
C {devices/lab_pin.sym} 80 -180 0 0 {name=ld2a0 lab=dis_a}
C {devices/lab_pin.sym} 120 -150 0 0 {name=ld3a0 lab=vcm}
C {devices/lab_pin.sym} 120 -180 0 0 {name=ld4a0 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50 0 0 {name=Ca0_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 20 0 0 {name=lc1a01 lab=ia_p}
C {devices/lab_pin.sym} 0 80 0 0 {name=lc2a01 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=Ca0_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=lc1a02 lab=ia_p}
C {devices/lab_pin.sym} 0 180 0 0 {name=lc2a02 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=Ca0_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=lc1a03 lab=ia_p}
C {devices/lab_pin.sym} 0 280 0 0 {name=lc2a03 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=Ca0_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 320 0 0 {name=lc1a04 lab=ia_p}
C {devices/lab_pin.sym} 0 380 0 0 {name=lc2a04 lab=bot_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MSa1 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=ls1a1 lab=iout}
C {devices/lab_pin.sym} 280 -300 0 0 {name=ls2a1 lab=g_a1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=ls3a1 lab=qa_p}
C {devices/lab_pin.sym} 320 -300 0 0 {name=ls4a1 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -180 0 0 {name=MDa1 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=ld1a1 lab=qa_p}
C {devices/lab_pin.sym} 380 -180 0 0 {name=ld2a1 lab=dis_a}
C {devices/lab_pin.sym} 420 -150 0 0 {name=ld3a1 lab=vcm}
C {devices/lab_pin.sym} 420 -180 0 0 {name=ld4a1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 50 0 0 {name=Ca1_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 0 {name=lc1a11 lab=qa_p}
C {devices/lab_pin.sym} 300 80 0 0 {name=lc2a11 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=Ca1_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=lc1a12 lab=qa_p}
C {devices/lab_pin.sym} 300 180 0 0 {name=lc2a12 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=Ca1_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 0 {name=lc1a13 lab=qa_p}
C {devices/lab_pin.sym} 300 280 0 0 {name=lc2a13 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 350 0 0 {name=Ca1_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 320 0 0 {name=lc1a14 lab=qa_p}
C {devices/lab_pin.sym} 300 380 0 0 {name=lc2a14 lab=bot_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MSa2 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=ls1a2 lab=iout}
C {devices/lab_pin.sym} 580 -300 0 0 {name=ls2a2 lab=g_a2}
C {devices/lab_pin.sym} 620 -270 0 0 {name=ls3a2 lab=ia_n}
C {devices/lab_pin.sym} 620 -300 0 0 {name=ls4a2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -180 0 0 {name=MDa2 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -210 0 0 {name=ld1a2 lab=ia_n}
C {devices/lab_pin.sym} 680 -180 0 0 {name=ld2a2 lab=dis_a}
C {devices/lab_pin.sym} 720 -150 0 0 {name=ld3a2 lab=vcm}
C {devices/lab_pin.sym} 720 -180 0 0 {name=ld4a2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 50 0 0 {name=Ca2_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 20 0 0 {name=lc1a21 lab=ia_n}
C {devices/lab_pin.sym} 600 80 0 0 {name=lc2a21 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=Ca2_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 0 {name=lc1a22 lab=ia_n}
C {devices/lab_pin.sym} 600 180 0 0 {name=lc2a22 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=Ca2_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 220 0 0 {name=lc1a23 lab=ia_n}
C {devices/lab_pin.sym} 600 280 0 0 {name=lc2a23 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 350 0 0 {name=Ca2_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 320 0 0 {name=lc1a24 lab=ia_n}
C {devices/lab_pin.sym} 600 380 0 0 {name=lc2a24 lab=bot_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=MSa3 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=ls1a3 lab=iout}
C {devices/lab_pin.sym} 880 -300 0 0 {name=ls2a3 lab=g_a3}
C {devices/lab_pin.sym} 920 -270 0 0 {name=ls3a3 lab=qa_n}
C {devices/lab_pin.sym} 920 -300 0 0 {name=ls4a3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -180 0 0 {name=MDa3 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=ld1a3 lab=qa_n}
C {devices/lab_pin.sym} 980 -180 0 0 {name=ld2a3 lab=dis_a}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=ld3a3 lab=vcm}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=ld4a3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 50 0 0 {name=Ca3_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 20 0 0 {name=lc1a31 lab=qa_n}
C {devices/lab_pin.sym} 900 80 0 0 {name=lc2a31 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=Ca3_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 0 0 {name=lc1a32 lab=qa_n}
C {devices/lab_pin.sym} 900 180 0 0 {name=lc2a32 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=Ca3_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=lc1a33 lab=qa_n}
C {devices/lab_pin.sym} 900 280 0 0 {name=lc2a33 lab=bot_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 350 0 0 {name=Ca3_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 320 0 0 {name=lc1a34 lab=qa_n}
C {devices/lab_pin.sym} 900 380 0 0 {name=lc2a34 lab=bot_a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MSb0 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=ls1b0 lab=iout}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=ls2b0 lab=g_b0}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=ls3b0 lab=ib_p}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=ls4b0 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -180 0 0 {name=MDb0 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 0 {name=ld1b0 lab=ib_p}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=ld2b0 lab=dis_b}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=ld3b0 lab=vcm}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=ld4b0 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 50 0 0 {name=Cb0_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 20 0 0 {name=lc1b01 lab=ib_p}
C {devices/lab_pin.sym} 1200 80 0 0 {name=lc2b01 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=Cb0_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=lc1b02 lab=ib_p}
C {devices/lab_pin.sym} 1200 180 0 0 {name=lc2b02 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=Cb0_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=lc1b03 lab=ib_p}
C {devices/lab_pin.sym} 1200 280 0 0 {name=lc2b03 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 350 0 0 {name=Cb0_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 320 0 0 {name=lc1b04 lab=ib_p}
C {devices/lab_pin.sym} 1200 380 0 0 {name=lc2b04 lab=bot_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=MSb1 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=ls1b1 lab=iout}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=ls2b1 lab=g_b1}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=ls3b1 lab=qb_p}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=ls4b1 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -180 0 0 {name=MDb1 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=ld1b1 lab=qb_p}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=ld2b1 lab=dis_b}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=ld3b1 lab=vcm}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=ld4b1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 50 0 0 {name=Cb1_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 20 0 0 {name=lc1b11 lab=qb_p}
C {devices/lab_pin.sym} 1500 80 0 0 {name=lc2b11 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 150 0 0 {name=Cb1_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 120 0 0 {name=lc1b12 lab=qb_p}
C {devices/lab_pin.sym} 1500 180 0 0 {name=lc2b12 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=Cb1_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 220 0 0 {name=lc1b13 lab=qb_p}
C {devices/lab_pin.sym} 1500 280 0 0 {name=lc2b13 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 350 0 0 {name=Cb1_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 320 0 0 {name=lc1b14 lab=qb_p}
C {devices/lab_pin.sym} 1500 380 0 0 {name=lc2b14 lab=bot_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=MSb2 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=ls1b2 lab=iout}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=ls2b2 lab=g_b2}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=ls3b2 lab=ib_n}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=ls4b2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -180 0 0 {name=MDb2 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -210 0 0 {name=ld1b2 lab=ib_n}
C {devices/lab_pin.sym} 1880 -180 0 0 {name=ld2b2 lab=dis_b}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=ld3b2 lab=vcm}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=ld4b2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 50 0 0 {name=Cb2_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 20 0 0 {name=lc1b21 lab=ib_n}
C {devices/lab_pin.sym} 1800 80 0 0 {name=lc2b21 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 150 0 0 {name=Cb2_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 120 0 0 {name=lc1b22 lab=ib_n}
C {devices/lab_pin.sym} 1800 180 0 0 {name=lc2b22 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 250 0 0 {name=Cb2_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 220 0 0 {name=lc1b23 lab=ib_n}
C {devices/lab_pin.sym} 1800 280 0 0 {name=lc2b23 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 350 0 0 {name=Cb2_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 320 0 0 {name=lc1b24 lab=ib_n}
C {devices/lab_pin.sym} 1800 380 0 0 {name=lc2b24 lab=bot_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -300 0 0 {name=MSb3 W=5 L=0.15 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=ls1b3 lab=iout}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=ls2b3 lab=g_b3}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=ls3b3 lab=qb_n}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=ls4b3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -180 0 0 {name=MDb3 W=20 L=0.15 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -210 0 0 {name=ld1b3 lab=qb_n}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=ld2b3 lab=dis_b}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=ld3b3 lab=vcm}
C {devices/lab_pin.sym} 2220 -180 0 0 {name=ld4b3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 50 0 0 {name=Cb3_1 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 20 0 0 {name=lc1b31 lab=qb_n}
C {devices/lab_pin.sym} 2100 80 0 0 {name=lc2b31 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 150 0 0 {name=Cb3_2 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 120 0 0 {name=lc1b32 lab=qb_n}
C {devices/lab_pin.sym} 2100 180 0 0 {name=lc2b32 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 250 0 0 {name=Cb3_3 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 220 0 0 {name=lc1b33 lab=qb_n}
C {devices/lab_pin.sym} 2100 280 0 0 {name=lc2b33 lab=bot_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 350 0 0 {name=Cb3_4 model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 320 0 0 {name=lc1b34 lab=qb_n}
C {devices/lab_pin.sym} 2100 380 0 0 {name=lc2b34 lab=bot_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MLOa W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=lb1a lab=bot_a}
C {devices/lab_pin.sym} -20 600 0 0 {name=lb2a lab=lift_a_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=lb3a lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=lb4a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MHIa W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=lb5a lab=bot_a}
C {devices/lab_pin.sym} 180 600 0 0 {name=lb6a lab=lift_a}
C {devices/lab_pin.sym} 220 630 0 0 {name=lb7a lab=vcm}
C {devices/lab_pin.sym} 220 600 0 0 {name=lb8a lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MLOb W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=lb1b lab=bot_b}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lb2b lab=lift_b_n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=lb3b lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=lb4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MHIb W=40 L=0.15 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=lb5b lab=bot_b}
C {devices/lab_pin.sym} 1380 600 0 0 {name=lb6b lab=lift_b}
C {devices/lab_pin.sym} 1420 630 0 0 {name=lb7b lab=vcm}
C {devices/lab_pin.sym} 1420 600 0 0 {name=lb8b lab=vss}
