* notchrx frontend: gain, rejection, compression, power, headroom
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/notchrx_core.spice

* three beats: 437.31 MHz at -60 dBm, 654.27 MHz at -40 dBm, 437.31 MHz at -28 dBm.
* Segments are whole tone periods long, so every tone starts and stops at zero.
* scripts/frontend.tcl holds the same plan and checks the pin level of each beat.
* The first beat starts 175 ns after clear falls, so that the common-mode loop
* has settled before anything is read.
.param t1=190n t2=496.4174n t3=803.6303n t4=1110.0477n
.param e1=6.3246e-4 e2=6.3246e-3 e3=2.5179e-2
.param w1={2*3.14159265*437.31e6} w2={2*3.14159265*654.27e6}
.param tck={1/867.84e6} tedge=80p

* antenna: 50 ohm, pad, off-chip choke with Q 30
Brf emf 0 V = e1*sin(w1*(time-t1))*(time>=t1)*(time<t2)
+ + e2*sin(w2*(time-t2))*(time>=t2)*(time<t3)
+ + e3*sin(w1*(time-t3))*(time>=t3)*(time<t4)
Rsource emf rf_in 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {2*3.14159265*433.92e6*200n/30}

* differential clock through 50 ohm, 80 ps edges
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

* supplies: the core alone on vdd, bench drivers on their own rail
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* bias_en and clear from the bench through kit buffers; clear ends at 15 ns
Ven en_src 0 {vdd}
Vclear clear_src 0 PWL(0 {vdd} 15n {vdd} 15.1n 0)
Vpd pd_src 0 0
xbuf_en en_src vss vss vbench vbench bias_en sky130_fd_sc_hd__buf_2
xbuf_clear clear_src vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xbuf_pd pd_src vss vss vbench vbench pd sky130_fd_sc_hd__buf_2

xcore vdd vss rf_in ck_p ck_n pd bias_en clear bank ck_mon
+ out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n notchrx_core

* loads: ADC inputs, ADC clock, the sequencer's first gate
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
+ v(xcore.top_ib_p) v(xcore.top_ib_n) v(xcore.top_qb_p) v(xcore.top_qb_n) v(xcore.lift_a) v(xcore.lift_b)
+ v(xcore.iout) v(xcore.vcm) v(vdd) i(vdd)

* trtol 20 and a 20 ps step: see doc/notes/frontend-time-step.md
.options klu trtol=20
.control
set wr_vecnames
set wr_singlescale

* each readout sink's own Vdsat, at the operating point
op
let vdsat_ia_p = @m.xcore.xro_ia_p.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ia_n = @m.xcore.xro_ia_n.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_qa_p = @m.xcore.xro_qa_p.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_qa_n = @m.xcore.xro_qa_n.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ib_p = @m.xcore.xro_ib_p.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ib_n = @m.xcore.xro_ib_n.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_qb_p = @m.xcore.xro_qb_p.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_qb_n = @m.xcore.xro_qb_n.xm2.msky130_fd_pr__nfet_01v8[vdsat]

tran 20p 1110n
let supply_power = -i(vdd) * v(vdd)
meas tran power avg supply_power from=190n to=1110n
let power_mw = 1e3 * power
echo "power_mw = $&power_mw"
meas tran iout_min min v(xcore.iout) from=803.6n to=1110n
meas tran iout_max max v(xcore.iout) from=803.6n to=1110n
meas tran vcm_mean avg v(xcore.vcm) from=190n to=1110n
echo "iout_min_v = $&iout_min"
echo "iout_max_v = $&iout_max"
echo "vcm_v = $&vcm_mean"
foreach name ia_p ia_n qa_p qa_n ib_p ib_n qb_p qb_n
  let sink_vdsat_$name = 0 * time + op1.vdsat_$name
end
wrdata frontend.dat v(bank) v(emf) v(rf_in) v(xcore.lift_a) v(xcore.lift_b)
+ sink_vdsat_ia_p sink_vdsat_ia_n sink_vdsat_qa_p sink_vdsat_qa_n
+ sink_vdsat_ib_p sink_vdsat_ib_n sink_vdsat_qb_p sink_vdsat_qb_n
+ v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)
+ v(xcore.top_ia_p) v(xcore.top_ia_n) v(xcore.top_qa_p) v(xcore.top_qa_n)
+ v(xcore.top_ib_p) v(xcore.top_ib_n) v(xcore.top_qb_p) v(xcore.top_qb_n)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
