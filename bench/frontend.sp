* notchrx frontend: gain, rejection, compression, power, headroom, gain shortfall
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/notchrx_core.spice
.include $ROOT/bench/bias_average.spice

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

* bias_en and clear from the bench through kit buffers; clear ends two clock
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
xstart xcore.xbias.degen xcore.xbias.xresistor.idle vss bias_start

* Small-signal instances beside the core, on their own supply so that the
* power figure stays the core's: short-circuit Gm, iout capacitance with every
* switch of a sampler copy open, output resistance, and Cs as four MIM units.
* Their bias is the averaged one, which has an operating point.
Vdd_ac vdd_ac 0 {vdd}
xtie_ac vss vss vdd_ac vdd_ac high low sky130_fd_sc_hd__conb_1
xbias_ac vdd_ac vss high vbn_ac vbp_ac degen_ac bias_average
xvcm_ac vdd_ac vss high vbp_ac vcm_ac vcm_ac vcm_buffer

* short-circuit Gm: iout into 1 nF, a short at the carrier
xlnta_gm vdd_ac vss high vbn_ac vbp_ac rf_gm iout_gm iout_gm vcm_ac low gate_gm gate_gm lnta
Vrf_gm emf_gm 0 DC 0 AC 0
Rsource_gm emf_gm rf_gm 50
Cpad_gm rf_gm 0 0.5p
Lchoke_gm rf_gm choke_gm 200n
Rchoke_gm choke_gm 0 {2*3.14159265*433.92e6*200n/30}
Vshort_gm iout_gm short_gm DC 0
Cshort_gm short_gm 0 1n

* iout capacitance: the LNTA and a sampler copy with every switch open
xlnta_cp vdd_ac vss high vbn_ac vbp_ac rf_cp iout_cp iout_cp vcm_ac low gate_cp gate_cp lnta
Rsource_cp rf_cp 0 50
Cpad_cp rf_cp 0 0.5p
Lchoke_cp rf_cp choke_cp 200n
Rchoke_cp choke_cp 0 {2*3.14159265*433.92e6*200n/30}
xsampler_cp vss vcm_ac iout_cp low low low low low low low low high high
+ low high low high cp_ia_p cp_qa_p cp_ia_n cp_qa_n cp_ib_p cp_qb_p cp_ib_n cp_qb_n sampler
Iprobe_cp 0 iout_cp DC 0 AC 0

* output resistance: the LNTA alone
xlnta_rout vdd_ac vss high vbn_ac vbp_ac rf_rout iout_rout iout_rout vcm_ac low gate_rout gate_rout lnta
Rsource_rout rf_rout 0 50
Cpad_rout rf_rout 0 0.5p
Lchoke_rout rf_rout choke_rout 200n
Rchoke_rout choke_rout 0 {2*3.14159265*433.92e6*200n/30}
Iprobe_rout 0 iout_rout DC 0 AC 0

* Cs: four unit MIM capacitors, as each capacitor of the array
Vcs cs_top 0 DC 0 AC 0
xcs_1 cs_top 0 sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 MF=1 m=1
xcs_2 cs_top 0 sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 MF=1 m=1
xcs_3 cs_top 0 sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 MF=1 m=1
xcs_4 cs_top 0 sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8 MF=1 m=1

* Copies of one integration switch, gate at the phase high level (vdd) and
* source at 0.1 to 1.2 V, give its threshold and Ron over the range that iout
* can reach. The array's own devices are renumbered by extraction, so their
* threshold cannot be read.
.subckt switch_copy source gate
Vdrain drain source 10m
xm drain gate source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=11.58 ps=11.58 nrd=0.058 nrs=0.058
.ends
Vsw_gate sw_gate 0 {vdd}
Vsw_01 sw_01 0 0.1
Vsw_02 sw_02 0 0.2
Vsw_03 sw_03 0 0.3
Vsw_04 sw_04 0 0.4
Vsw_05 sw_05 0 0.5
Vsw_06 sw_06 0 0.6
Vsw_07 sw_07 0 0.7
Vsw_08 sw_08 0 0.8
Vsw_09 sw_09 0 0.9
Vsw_10 sw_10 0 1.0
Vsw_11 sw_11 0 1.1
Vsw_12 sw_12 0 1.2
xsw_01 sw_01 sw_gate switch_copy
xsw_02 sw_02 sw_gate switch_copy
xsw_03 sw_03 sw_gate switch_copy
xsw_04 sw_04 sw_gate switch_copy
xsw_05 sw_05 sw_gate switch_copy
xsw_06 sw_06 sw_gate switch_copy
xsw_07 sw_07 sw_gate switch_copy
xsw_08 sw_08 sw_gate switch_copy
xsw_09 sw_09 sw_gate switch_copy
xsw_10 sw_10 sw_gate switch_copy
xsw_11 sw_11 sw_gate switch_copy
xsw_12 sw_12 sw_gate switch_copy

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
+ v(xcore.g_a0) v(xcore.g_a1) v(xcore.g_a2) v(xcore.g_a3) v(xcore.g_b0) v(xcore.g_b1) v(xcore.g_b2) v(xcore.g_b3)
+ @m.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xcore.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ v(iout_cp) v(iout_rout) v(rf_gm) i(vshort_gm) i(vcs) v(sw_gate)

* trtol 20 and a 20 ps step: see doc/notes/frontend-time-step.md
.options klu trtol=20
* a 1 Tohm shunt from every node, so that stacks with both devices off at
* the operating point settle (doc/notes/mismatch-operating-point.md)
.options rshunt=1e12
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

* the switch copies' threshold and drain current (10 mV across), a row each
let gate = v(sw_gate)
echo "source vth id gate" > switch.dat
let vth = @m.xsw_01.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_01.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.1 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_02.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_02.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.2 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_03.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_03.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.3 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_04.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_04.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.4 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_05.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_05.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.5 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_06.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_06.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.6 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_07.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_07.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.7 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_08.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_08.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.8 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_09.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_09.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "0.9 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_10.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_10.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "1.0 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_11.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_11.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "1.1 $&vth $&id $&gate" >> switch.dat
let vth = @m.xsw_12.xm.msky130_fd_pr__nfet_01v8_lvt[vth]
let id = @m.xsw_12.xm.msky130_fd_pr__nfet_01v8_lvt[id]
echo "1.2 $&vth $&id $&gate" >> switch.dat

* small-signal figures, also written for scripts/frontend.tcl: iout
* capacitance, Gm and Cs at the carrier, output resistance at the window rate
alter iprobe_cp ac = 1
alter vrf_gm ac = 1
alter vcs ac = 1
ac lin 1 433.92meg 433.92meg
let iout_cp_ff = 1e15 * imag(1 / v(iout_cp)) / (2 * pi * 433.92e6)
let gm_ms = 1e3 * mag(i(vshort_gm) / v(rf_gm))
let cs_pf = 1e12 * mag(imag(i(vcs))) / (2 * pi * 433.92e6)
echo "gm_ms = $&gm_ms"
echo "cs_pf = $&cs_pf"
echo "iout_cp_ff = $&iout_cp_ff"
echo "gm_ms = $&gm_ms" > small_signal.txt
echo "cs_pf = $&cs_pf" >> small_signal.txt
echo "iout_cp_ff = $&iout_cp_ff" >> small_signal.txt
alter iprobe_cp ac = 0
alter vrf_gm ac = 0
alter vcs ac = 0
alter iprobe_rout ac = 1
ac lin 1 108.48meg 108.48meg
let rout_kohm = 1e-3 / real(1 / v(iout_rout))
echo "rout_kohm = $&rout_kohm"
echo "rout_kohm = $&rout_kohm" >> small_signal.txt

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

* the LNTA devices on iout: Vds over Vdsat, and the cascode's current
let mc_margin = @m.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ml2_margin = abs(@m.xcore.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mc_id = @m.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
* the highest integration gate, which tells the script when a switch conducts
let gate_a01 = (v(xcore.g_a0) + v(xcore.g_a1) + abs(v(xcore.g_a0) - v(xcore.g_a1))) / 2
let gate_a23 = (v(xcore.g_a2) + v(xcore.g_a3) + abs(v(xcore.g_a2) - v(xcore.g_a3))) / 2
let gate_b01 = (v(xcore.g_b0) + v(xcore.g_b1) + abs(v(xcore.g_b0) - v(xcore.g_b1))) / 2
let gate_b23 = (v(xcore.g_b2) + v(xcore.g_b3) + abs(v(xcore.g_b2) - v(xcore.g_b3))) / 2
let gate_a = (gate_a01 + gate_a23 + abs(gate_a01 - gate_a23)) / 2
let gate_b = (gate_b01 + gate_b23 + abs(gate_b01 - gate_b23)) / 2
let gate_high = (gate_a + gate_b + abs(gate_a - gate_b)) / 2
wrdata frontend.dat v(bank) v(emf) v(rf_in) v(xcore.lift_a) v(xcore.lift_b)
+ sink_vdsat_ia_p sink_vdsat_ia_n sink_vdsat_qa_p sink_vdsat_qa_n
+ sink_vdsat_ib_p sink_vdsat_ib_n sink_vdsat_qb_p sink_vdsat_qb_n
+ v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)
+ v(xcore.top_ia_p) v(xcore.top_ia_n) v(xcore.top_qa_p) v(xcore.top_qa_n)
+ v(xcore.top_ib_p) v(xcore.top_ib_n) v(xcore.top_qb_p) v(xcore.top_qb_n)
+ v(xcore.iout) mc_margin ml2_margin mc_id gate_high
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
