* notchrx phases: gaps and overlaps of the integration phases at the sampler
.include $ROOT/spice/clock_gen.spice
.param tck={1/867.84e6} tedge=80p

* iout and vcm as the LNTA and the vcm buffer leave them, with no signal: the
* LNTA's 20 kohm and 40 fF targets, and the buffer's 35 ohm and 17 pF
Vvcm vcm_ref 0 {0.31*vdd}
Rvcm vcm_ref vcm 35
Cvcm vcm 0 17p
Rlnta iout vcm_ref 20k
Clnta iout 0 40f

* differential clock through 50 ohm, 80 ps edges
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* clear from the bench through a kit buffer; it ends two clock periods before
* 15 ns
Vclear clear_src 0 PWL(0 {vdd} {15n-2*tck} {vdd} {15.1n-2*tck} 0)
Vpd pd_src 0 0
xbuf_clear clear_src vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xbuf_pd pd_src vss vss vbench vbench pd sky130_fd_sc_hd__buf_2

xclock vdd vss ck_p ck_n pd clear g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3
+ dis_a dis_b lift_a lift_a_n lift_b lift_b_n clear_sync bank ck_mon ck_bias clock_gen

xsampler vss vcm iout g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3 dis_a dis_b
+ lift_a lift_a_n lift_b lift_b_n ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* loads: the readout followers' gates, the ADC clock and the sequencer's first gate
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

* A copy of one integration switch, outside the sampler, gives the threshold:
* its source sits at vcm and its bulk at vss, as in the array. The array's own
* devices are renumbered by extraction, so their threshold cannot be read.
Vref_gate ref_gate vcm 0.5
Vref_drain ref_drain vcm 0.05
xref ref_drain ref_gate vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
+ ad=1.45 as=1.45

* Two more copies give the threshold with the source at iout's lowest and
* highest points under the -28 dBm beat, which the frontend bench records as
* iout_min_v and iout_max_v: at most 0.30 V under vcm and 0.35 V over it at
* tt, ss_cold and ff_hot.
.param swing_low=0.30 swing_high=0.35
Vlow_source low_source vcm {-swing_low}
Vlow_gate low_gate low_source 0.5
Vlow_drain low_drain low_source 0.05
xref_low low_drain low_gate low_source vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
+ ad=1.45 as=1.45
Vhigh_source high_source vcm {swing_high}
Vhigh_gate high_gate high_source 0.5
Vhigh_drain high_drain high_source 0.05
xref_high high_drain high_gate high_source vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
+ ad=1.45 as=1.45

.save v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3) v(vcm)
+ v(low_source) v(high_source)

.options klu
.control
set wr_vecnames
set wr_singlescale
op
let vth = @m.xref.msky130_fd_pr__nfet_01v8_lvt[vth]
let vcm_op = v(vcm)
let low_threshold = v(low_source) + @m.xref_low.msky130_fd_pr__nfet_01v8_lvt[vth]
let high_threshold = v(high_source) + @m.xref_high.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "switch_vth_v = $&vth"

* 10 ps steps: gaps of a few picoseconds are read on 80 ps edges
tran 10p 60n
let threshold = 0 * time + op1.vcm_op + op1.vth
let threshold_low = 0 * time + op1.low_threshold
let threshold_high = 0 * time + op1.high_threshold
wrdata phases.dat threshold threshold_low threshold_high v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
