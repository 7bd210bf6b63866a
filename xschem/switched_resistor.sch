v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched resistor: two MIM capacitors in ping-pong between degen and vss, R = 1/(2 f Cr)} -600 -520 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=ck}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=degen}
T {clock and enable polarities} -300 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MI1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=lMI1_0 lab=ck_b}
C {devices/lab_pin.sym} -320 -300 0 0 {name=lMI1_1 lab=ck}
C {devices/lab_pin.sym} -280 -270 0 0 {name=lMI1_2 lab=vss}
C {devices/lab_pin.sym} -280 -300 0 0 {name=lMI1_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MI2 W=0.84 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=lMI2_0 lab=vdd}
C {devices/lab_pin.sym} -320 -400 0 0 {name=lMI2_1 lab=ck}
C {devices/lab_pin.sym} -280 -370 0 0 {name=lMI2_2 lab=ck_b}
C {devices/lab_pin.sym} -280 -400 0 0 {name=lMI2_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=MI3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -330 0 0 {name=lMI3_0 lab=en_b}
C {devices/lab_pin.sym} -170 -300 0 0 {name=lMI3_1 lab=en}
C {devices/lab_pin.sym} -130 -270 0 0 {name=lMI3_2 lab=vss}
C {devices/lab_pin.sym} -130 -300 0 0 {name=lMI3_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 -400 0 0 {name=MI4 W=0.84 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -430 0 0 {name=lMI4_0 lab=vdd}
C {devices/lab_pin.sym} -170 -400 0 0 {name=lMI4_1 lab=en}
C {devices/lab_pin.sym} -130 -370 0 0 {name=lMI4_2 lab=en_b}
C {devices/lab_pin.sym} -130 -400 0 0 {name=lMI4_3 lab=vdd}
T {non-overlapping phases: each NOR waits for the other phase delayed by two inverters} 0 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MA1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=lMA1_0 lab=p1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lMA1_1 lab=ck}
C {devices/lab_pin.sym} 20 -270 0 0 {name=lMA1_2 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 0 {name=lMA1_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MA2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=lMA2_0 lab=p1}
C {devices/lab_pin.sym} 80 -300 0 0 {name=lMA2_1 lab=d2}
C {devices/lab_pin.sym} 120 -270 0 0 {name=lMA2_2 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 0 {name=lMA2_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MA3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=lMA3_0 lab=p1}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMA3_1 lab=en_b}
C {devices/lab_pin.sym} 220 -270 0 0 {name=lMA3_2 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=lMA3_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MA4 W=1.26 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=lMA4_0 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lMA4_1 lab=en_b}
C {devices/lab_pin.sym} 20 -570 0 0 {name=lMA4_2 lab=na1}
C {devices/lab_pin.sym} 20 -600 0 0 {name=lMA4_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MA5 W=1.26 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 0 {name=lMA5_0 lab=na1}
C {devices/lab_pin.sym} -20 -520 0 0 {name=lMA5_1 lab=d2}
C {devices/lab_pin.sym} 20 -490 0 0 {name=lMA5_2 lab=na2}
C {devices/lab_pin.sym} 20 -520 0 0 {name=lMA5_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MA6 W=1.26 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=lMA6_0 lab=na2}
C {devices/lab_pin.sym} -20 -440 0 0 {name=lMA6_1 lab=ck}
C {devices/lab_pin.sym} 20 -410 0 0 {name=lMA6_2 lab=p1}
C {devices/lab_pin.sym} 20 -440 0 0 {name=lMA6_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MA7 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=lMA7_0 lab=p1_b}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lMA7_1 lab=p1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=lMA7_2 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=lMA7_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MA8 W=0.84 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=lMA8_0 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lMA8_1 lab=p1}
C {devices/lab_pin.sym} 320 -370 0 0 {name=lMA8_2 lab=p1_b}
C {devices/lab_pin.sym} 320 -400 0 0 {name=lMA8_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MA9 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=lMA9_0 lab=d1}
C {devices/lab_pin.sym} 380 -300 0 0 {name=lMA9_1 lab=p1_b}
C {devices/lab_pin.sym} 420 -270 0 0 {name=lMA9_2 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 0 {name=lMA9_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MA10 W=0.84 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=lMA10_0 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMA10_1 lab=p1_b}
C {devices/lab_pin.sym} 420 -370 0 0 {name=lMA10_2 lab=d1}
C {devices/lab_pin.sym} 420 -400 0 0 {name=lMA10_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MB1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=lMB1_0 lab=p2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lMB1_1 lab=ck_b}
C {devices/lab_pin.sym} 620 -270 0 0 {name=lMB1_2 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 0 {name=lMB1_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MB2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=lMB2_0 lab=p2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lMB2_1 lab=d1}
C {devices/lab_pin.sym} 720 -270 0 0 {name=lMB2_2 lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=lMB2_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MB3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=lMB3_0 lab=p2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=lMB3_1 lab=en_b}
C {devices/lab_pin.sym} 820 -270 0 0 {name=lMB3_2 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 0 {name=lMB3_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MB4 W=1.26 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=lMB4_0 lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=lMB4_1 lab=en_b}
C {devices/lab_pin.sym} 620 -570 0 0 {name=lMB4_2 lab=nb1}
C {devices/lab_pin.sym} 620 -600 0 0 {name=lMB4_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -520 0 0 {name=MB5 W=1.26 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -550 0 0 {name=lMB5_0 lab=nb1}
C {devices/lab_pin.sym} 580 -520 0 0 {name=lMB5_1 lab=d1}
C {devices/lab_pin.sym} 620 -490 0 0 {name=lMB5_2 lab=nb2}
C {devices/lab_pin.sym} 620 -520 0 0 {name=lMB5_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -440 0 0 {name=MB6 W=1.26 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=lMB6_0 lab=nb2}
C {devices/lab_pin.sym} 580 -440 0 0 {name=lMB6_1 lab=ck_b}
C {devices/lab_pin.sym} 620 -410 0 0 {name=lMB6_2 lab=p2}
C {devices/lab_pin.sym} 620 -440 0 0 {name=lMB6_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MB7 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=lMB7_0 lab=p2_b}
C {devices/lab_pin.sym} 880 -300 0 0 {name=lMB7_1 lab=p2}
C {devices/lab_pin.sym} 920 -270 0 0 {name=lMB7_2 lab=vss}
C {devices/lab_pin.sym} 920 -300 0 0 {name=lMB7_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MB8 W=0.84 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=lMB8_0 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=lMB8_1 lab=p2}
C {devices/lab_pin.sym} 920 -370 0 0 {name=lMB8_2 lab=p2_b}
C {devices/lab_pin.sym} 920 -400 0 0 {name=lMB8_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MB9 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=lMB9_0 lab=d2}
C {devices/lab_pin.sym} 980 -300 0 0 {name=lMB9_1 lab=p2_b}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=lMB9_2 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=lMB9_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MB10 W=0.84 L=0.18 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=lMB10_0 lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=lMB10_1 lab=p2_b}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=lMB10_2 lab=d2}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=lMB10_3 lab=vdd}
T {switches: d1 puts Cr_a on degen and shorts Cr_b, d2 the reverse} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSA W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lMSA_0 lab=degen}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMSA_1 lab=d1}
C {devices/lab_pin.sym} 20 30 0 0 {name=lMSA_2 lab=top_a}
C {devices/lab_pin.sym} 20 0 0 0 {name=lMSA_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MDA W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=lMDA_0 lab=top_a}
C {devices/lab_pin.sym} 80 0 0 0 {name=lMDA_1 lab=d2}
C {devices/lab_pin.sym} 120 30 0 0 {name=lMDA_2 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=lMDA_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSB W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=lMSB_0 lab=degen}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMSB_1 lab=d2}
C {devices/lab_pin.sym} 320 30 0 0 {name=lMSB_2 lab=top_b}
C {devices/lab_pin.sym} 320 0 0 0 {name=lMSB_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MDB W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=lMDB_0 lab=top_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMDB_1 lab=d1}
C {devices/lab_pin.sym} 420 30 0 0 {name=lMDB_2 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=lMDB_3 lab=vss}
T {Cr 588 fF each} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CRA model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=lCRA_0 lab=top_a}
C {devices/lab_pin.sym} 600 30 0 0 {name=lCRA_1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CRB model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lCRB_0 lab=top_b}
C {devices/lab_pin.sym} 700 30 0 0 {name=lCRB_1 lab=vss}
T {reservoir on degen, 1.9 pF. A larger one shorts the resistor above the core loop bandwidth, where the K = 4 side wins and the core runs away} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=lCF_0 lab=degen}
C {devices/lab_pin.sym} 900 30 0 0 {name=lCF_1 lab=vss}
