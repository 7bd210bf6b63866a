* sampler array: rejection of the extracted array driven by a model of the LNTA
.include $ROOT/spice/clock_gen.spice

* The two beats of the mismatch deck: 437.31 MHz at -60 dBm, then 654.27 MHz
* at -40 dBm. rf_in carries the matched pin voltage (half the antenna emf),
* which scripts/array.tcl checks against the planned levels.
.param t1=40n t2=346.4174n t3=653.6303n
.param e1=6.3246e-4 e2=6.3246e-3
.param w1={2*3.14159265*437.31e6} w2={2*3.14159265*654.27e6}
.param tck={1/867.84e6} tedge=80p

* LNTA model: Gm 25 mS, the planned transconductance, from the pin voltage into
* iout. Rout 20 kohm and Cout 40 fF are the LNTA's targets (at least 20 kohm, and
* half of the 80 fF iout budget), the other half being the sampler's own.
.param gm=25m rout=20k cout=40f
Brf rf_in 0 V = e1/2*sin(w1*(time-t1))*(time>=t1)*(time<t2)
+ + e2/2*sin(w2*(time-t2))*(time>=t2)*(time<t3)
Glnta 0 iout rf_in 0 {gm}
Rlnta iout vcm_ref {rout}
Clnta iout 0 {cout}
Iprobe 0 iout DC 0 AC 0

* vcm: 0.31 vdd behind the vcm buffer's output impedance, 35 ohm at DC
* (0.7 mV for 20 uA) and its 17 pF of decoupling
Vvcm vcm_ref 0 {0.31*vdd}
Rvcm vcm_ref vcm 35
Cvcm vcm 0 17p

* differential clock through 50 ohm, 80 ps edges
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* clear from the bench through a kit buffer; it ends at 15 ns
Vclear clear_src 0 PWL(0 {vdd} 15n {vdd} 15.1n 0)
Vpd pd_src 0 0
xbuf_clear clear_src vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xbuf_pd pd_src vss vss vbench vbench pd sky130_fd_sc_hd__buf_2

xclock vdd vss ck_p ck_n pd clear g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3
+ dis_a dis_b lift_a lift_a_n lift_b lift_b_n clear_sync bank ck_mon clock_gen

xsampler vss vcm iout g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3 dis_a dis_b
+ lift_a lift_a_n lift_b lift_b_n ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* loads: the readout followers' gates (at most 30 fF each), the ADC clock and
* the sequencer's first gate
Cro_ia_p ia_p 0 30f
Cro_ia_n ia_n 0 30f
Cro_qa_p qa_p 0 30f
Cro_qa_n qa_n 0 30f
Cro_ib_p ib_p 0 30f
Cro_ib_n ib_n 0 30f
Cro_qb_p qb_p 0 30f
Cro_qb_n qb_n 0 30f
Cbank bank 0 50f
xmon ck_mon vss vss vbench vbench ck_mon_load sky130_fd_sc_hd__inv_1

.save v(rf_in) v(bank) v(iout) v(ia_p) v(ia_n) v(qa_p) v(qa_n) v(ib_p) v(ib_n) v(qb_p) v(qb_n)

.options klu trtol=20
.control
set wr_vecnames
set wr_singlescale

* the sampler's share of iout: every integration switch is open while clear
* holds the clock generator, so the probe sees the drains and the spine
op
alter iprobe ac = 1
ac lin 1 433.92meg 433.92meg
let iout_sampler_ff = 1e15 * (imag(1 / v(iout)) / (2 * pi * 433.92e6) - @clnta[capacitance])
echo "iout_sampler_ff = $&iout_sampler_ff"
alter iprobe ac = 0

tran 20p 653n
meas tran iout_min min v(iout) from=40n to=653n
meas tran iout_max max v(iout) from=40n to=653n
echo "iout_min_v = $&iout_min"
echo "iout_max_v = $&iout_max"
wrdata array.dat v(bank) v(rf_in) v(ia_p) v(ia_n) v(qa_p) v(qa_n) v(ib_p) v(ib_n) v(qb_p) v(qb_n)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
