* sampler array: rejection of the extracted array driven by a model of the LNTA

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

Vdd vdd 0 {vdd}
Vss vss 0 0

* Ideal phases, so that the row rests on the array alone. Edges and times are
* those of the clock generator at tt (50% points, 10-90% edges of 40 ps on the
* gates), read from a run of this bench with clock_gen in place; each
* integration gate pulses twice a bank cycle, four taps apart.
.param tap={1/(4*433.92e6)} per={16*tap} tg=50p wg={540.0p-tg}
Vg_a0_1 g_a0 g_a0_2 PULSE(0 {vdd} {17.7699n-tg/2} {tg} {tg} {wg} {per})
Vg_a0_2 g_a0_2 0 PULSE(0 {vdd} {17.7699n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_a1_1 g_a1 g_a1_2 PULSE(0 {vdd} {18.3474n-tg/2} {tg} {tg} {wg} {per})
Vg_a1_2 g_a1_2 0 PULSE(0 {vdd} {18.3474n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_a2_1 g_a2 g_a2_2 PULSE(0 {vdd} {18.9235n-tg/2} {tg} {tg} {wg} {per})
Vg_a2_2 g_a2_2 0 PULSE(0 {vdd} {18.9235n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_a3_1 g_a3 g_a3_2 PULSE(0 {vdd} {19.5006n-tg/2} {tg} {tg} {wg} {per})
Vg_a3_2 g_a3_2 0 PULSE(0 {vdd} {19.5006n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_b0_1 g_b0 g_b0_2 PULSE(0 {vdd} {22.3808n-tg/2} {tg} {tg} {wg} {per})
Vg_b0_2 g_b0_2 0 PULSE(0 {vdd} {22.3808n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_b1_1 g_b1 g_b1_2 PULSE(0 {vdd} {22.9579n-tg/2} {tg} {tg} {wg} {per})
Vg_b1_2 g_b1_2 0 PULSE(0 {vdd} {22.9579n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_b2_1 g_b2 g_b2_2 PULSE(0 {vdd} {23.5317n-tg/2} {tg} {tg} {wg} {per})
Vg_b2_2 g_b2_2 0 PULSE(0 {vdd} {23.5317n+4*tap-tg/2} {tg} {tg} {wg} {per})
Vg_b3_1 g_b3 g_b3_2 PULSE(0 {vdd} {24.1088n-tg/2} {tg} {tg} {wg} {per})
Vg_b3_2 g_b3_2 0 PULSE(0 {vdd} {24.1088n+4*tap-tg/2} {tg} {tg} {wg} {per})

* discharge: held high through clear until 17.26 ns, then one pulse a cycle
.param tdr=154p tdf=104p
Vdis_a_clear dis_a dis_a_2 PWL(0 {vdd} {17.2782n-tdf/2} {vdd} {17.2782n+tdf/2} 0)
Vdis_a dis_a_2 0 PULSE(0 {vdd} {25.575n-tdr/2} {tdr} {tdf} {1.136n-tdr/2-tdf/2} {per})
Vdis_b_clear dis_b dis_b_2 PWL(0 {vdd} {17.2563n-tdf/2} {vdd} {17.2563n+tdf/2} 0)
Vdis_b dis_b_2 0 PULSE(0 {vdd} {20.9653n-tdr/2} {tdr} {tdf} {1.1366n-tdr/2-tdf/2} {per})

* bottom-plate lift and its complement
.param tlr=106p tlf=74p tnr=146p tnf=81p
Vlift_a lift_a 0 PULSE(0 {vdd} {23.2949n-tlr/2} {tlr} {tlf} {2.2108n-tlr/2-tlf/2} {per})
Vlift_a_n lift_a_n 0 PULSE({vdd} 0 {23.2297n-tnf/2} {tnf} {tnr} {2.3472n-tnf/2-tnr/2} {per})
Vlift_b lift_b 0 PULSE(0 {vdd} {18.6986n-tlr/2} {tlr} {tlf} {2.1978n-tlr/2-tlf/2} {per})
Vlift_b_n lift_b_n 0 PULSE({vdd} 0 {18.6334n-tnf/2} {tnf} {tnr} {2.3341n-tnf/2-tnr/2} {per})

* bank, which the measurement reads its instants from
.param tbr=207p tbf=140p
Vbank bank 0 PULSE(0 {vdd} {20.2255n-tbr/2} {tbr} {tbf} {4.642n-tbr/2-tbf/2} {per})

xsampler vss vcm iout g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3 dis_a dis_b
+ lift_a lift_a_n lift_b lift_b_n ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* loads: the readout followers' gates, at most 30 fF each
Cro_ia_p ia_p 0 30f
Cro_ia_n ia_n 0 30f
Cro_qa_p qa_p 0 30f
Cro_qa_n qa_n 0 30f
Cro_ib_p ib_p 0 30f
Cro_ib_n ib_n 0 30f
Cro_qb_p qb_p 0 30f
Cro_qb_n qb_n 0 30f

.save v(rf_in) v(bank) v(iout) v(ia_p) v(ia_n) v(qa_p) v(qa_n) v(ib_p) v(ib_n) v(qb_p) v(qb_n)

.options klu trtol=20
.control
set wr_vecnames
set wr_singlescale

* the sampler's share of iout: every integration switch is open before the
* first phase, so the probe sees the drains and the spine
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
