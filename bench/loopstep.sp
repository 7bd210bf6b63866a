* notchrx loopstep: the LNTA common-mode loop stepped with the sampler running
.include $ROOT/spice/clock_gen.spice
.param w0={2*3.14159265*433.92e6}
.param tck={1/867.84e6} tedge=80p

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* antenna port terminated, no signal
Rsource rf_in 0 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {w0*200n/30}

* clock through 50 ohm with 80 ps edges; clear through a kit buffer, released at 15 ns
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50
Vclear clear_src 0 PWL(0 {vdd} {15n-2*tck} {vdd} {15.1n-2*tck} 0)
xbuf_clear clear_src vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1

* the front end without its level above, so that iout can be stepped
* averaged bias, its switched resistor as a resistor; the bias_average row
* holds it to the switched one
.include $ROOT/bench/bias_average.spice
xbias vdd vss high vbn vbp degen bias_average
xvcm vdd vss high vbp vcm vcm vcm_buffer
xlnta vdd vss high vbn vbp rf_in iout iout vcm clear_sync gate gate lnta
xclock vdd vss ck_p ck_n low clear g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3
+ dis_a dis_b lift_a lift_a_n lift_b lift_b_n clear_sync bank ck_mon ck_bias clock_gen
xsampler vss vcm iout g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3 dis_a dis_b
+ lift_a lift_a_n lift_b lift_b_n top_ia_p top_qa_p top_ia_n top_qa_n
+ top_ib_p top_qb_p top_ib_n top_qb_n sampler
xro_ia_p vdd vss vbn top_ia_p out_ia_p readout
xro_ia_n vdd vss vbn top_ia_n out_ia_n readout
xro_qa_p vdd vss vbn top_qa_p out_qa_p readout
xro_qa_n vdd vss vbn top_qa_n out_qa_n readout
xro_ib_p vdd vss vbn top_ib_p out_ib_p readout
xro_ib_n vdd vss vbn top_ib_n out_ib_n readout
xro_qb_p vdd vss vbn top_qb_p out_qb_p readout
xro_qb_n vdd vss vbn top_qb_n out_qb_n readout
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

* 40 uA into iout at 250 ns, once the start after clear has settled, with 1 ns edges
Istep 0 iout PWL(0 0 250n 0 251n 40u)

.save v(iout) v(vcm) v(gate)
.options klu trtol=20

.control
* The loop's error, iout less vcm, is averaged over whole windows (9.219 ns)
* to remove the clock. The step first raises it by 40 uA times the sampler's
* average resistance, then the loop takes it back. How far it swings past its
* final value gives the damping, and so a phase margin for a two-pole loop.
tran 20p 500n
let twin = 9.2188e-9
let error = v(iout) - v(vcm)
let tstart = 250e-9 - 4 * twin
meas tran error_before avg error from=$&tstart to=250e-9
let tstart = 500e-9 - 4 * twin
meas tran error_after avg error from=$&tstart to=500e-9
let top = error_before
let bottom = 1
let k = 0
while k < 26
  let t1 = 250e-9 + k * twin
  let t2 = t1 + twin
  meas tran window_mean avg error from=$&t1 to=$&t2
  if window_mean > top
    let top = window_mean
  end
  if window_mean < bottom
    let bottom = window_mean
  end
  let k = k + 1
end
let step_mv = 1e3 * (top - error_after)
let undershoot = (error_after - bottom) / (top - error_after)
let undershoot_pct = 100 * undershoot
let error_before_mv = 1e3 * error_before
let error_after_mv = 1e3 * error_after
echo "error_before_mv = $&error_before_mv"
echo "error_after_mv = $&error_after_mv"
echo "step_mv = $&step_mv"
echo "undershoot_pct = $&undershoot_pct"

* a step under 2 mV means the step did not reach the loop: no margin is printed
if step_mv > 2
  let mp = undershoot
  if mp < 0.001
    let mp = 0.001
  end
  let zeta = -ln(mp) / sqrt(pi^2 + ln(mp)^2)
  let step_margin = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  echo "step_margin_deg = $&step_margin"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
