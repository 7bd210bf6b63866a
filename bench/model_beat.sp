* notchrx model bench: one short transistor beat at 437.31 MHz and -60 dBm
* tbeat and tstop come from scripts/model.tcl; the tone starts at zero phase.
.param e1=6.3246e-4 w1={2*3.14159265*437.31e6}
.param tck={1/867.84e6} tedge=80p

* antenna: 50 ohm, pad, off-chip choke with Q 30
Brf emf 0 V = e1*sin(w1*(time-tbeat))*(time>=tbeat)
Rsource emf rf_in 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {2*3.14159265*433.92e6*200n/30}

* differential clock through 50 ohm, 80 ps edges
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* bias_en and clear through kit buffers; clear ends two clock
* periods before 15 ns
Ven en_src 0 {vdd}
Vclear clear_src 0 PWL(0 {vdd} {15n-2*tck} {vdd} {15.1n-2*tck} 0)
Vpd pd_src 0 0
xbuf_en en_src vss vss vbench vbench bias_en sky130_fd_sc_hd__buf_2
xbuf_clear clear_src vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xbuf_pd pd_src vss vss vbench vbench pd sky130_fd_sc_hd__buf_2

xcore vdd vss rf_in ck_p ck_n pd bias_en clear bank ck_mon
+ out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n notchrx_core

* the switched bias has no operating point, so its average holds it there
* until the first time step
.include $ROOT/bench/bias_average.spice
xstart xcore.xbias.degen xcore.xbias.xresistor.idle vss bias_start

Cadc_ia_p out_ia_p 0 0.5p
Cadc_ia_n out_ia_n 0 0.5p
Cadc_qa_p out_qa_p 0 0.5p
Cadc_qa_n out_qa_n 0 0.5p
Cadc_ib_p out_ib_p 0 0.5p
Cadc_ib_n out_ib_n 0 0.5p
Cadc_qb_p out_qb_p 0 0.5p
Cadc_qb_n out_qb_n 0 0.5p
Cbank bank 0 50f
xmon ck_mon vss vss vbench vbench ck_mon_load sky130_fd_sc_hd__inv_1

.save v(emf) v(rf_in) v(bank) v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n)
+ v(out_qb_p) v(out_qb_n) v(xcore.top_ia_p) v(xcore.top_ia_n) v(xcore.top_qa_p) v(xcore.top_qa_n)
+ v(xcore.top_ib_p) v(xcore.top_ib_n) v(xcore.top_qb_p) v(xcore.top_qb_n) v(xcore.vcm)

* the frontend deck's step and trtol (doc/notes/frontend-time-step.md)
.options klu trtol=20
.control
set wr_vecnames
set wr_singlescale
tran 20p $TSTOP
wrdata beat.dat v(bank) v(emf) v(rf_in)
+ v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)
+ v(xcore.top_ia_p) v(xcore.top_ia_n) v(xcore.top_qa_p) v(xcore.top_qa_n)
+ v(xcore.top_ib_p) v(xcore.top_ib_n) v(xcore.top_qb_p) v(xcore.top_qb_n) v(xcore.vcm)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
