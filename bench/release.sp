* notchrx release: the clock generator's start after clear, at 64 release phases across one clock period and four subdivisions around the synchroniser's decision point
.include $ROOT/spice/clock_gen.spice
.param tck={1/867.84e6} tedge=80p

* In use clear comes from the clk16 domain, so its release may fall at any
* phase of ck. Clear is asserted for two clock periods and released for
* seven, and each cycle is phase_step longer than nine periods, so that
* successive releases step through the phase. Phases are counted in units
* of a 419904th of a period, 64 times 9^4, so that every subdivision below
* falls on a whole number of units and passes through alterparam exactly.
.param units=419904 first_units=0 step_units=6561
.param phase_step={step_units*tck/units} tfirst={5n+first_units*tck/units}
.param tlow={7*tck} tcycle={9*tck+phase_step}

* iout held at vcm, as the LNTA's common-mode loop leaves it
Vvcm vcm 0 {0.309*vdd}
Rlnta iout vcm 700

* differential clock through 50 ohm, 80 ps edges
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0

* clear through a kit buffer from 50 ps source edges, as the sequencer's cells drive it
Vclear clear_src 0 PULSE({vdd} 0 {tfirst} 50p 50p {tlow} {tcycle})
Vpd pd_src 0 0
xbuf_clear clear_src vss vss vbench vbench clear sky130_fd_sc_hd__buf_2
xbuf_pd pd_src vss vss vbench vbench pd sky130_fd_sc_hd__buf_2

xclock vdd vss ck_p ck_n pd clear g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3
+ dis_a dis_b lift_a lift_a_n lift_b lift_b_n clear_sync bank ck_mon ck_bias clock_gen

xsampler vss vcm iout g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3 dis_a dis_b
+ lift_a lift_a_n lift_b lift_b_n ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* loads: the readout followers' gates, the ADC clock, the sequencer's first
* gate and the bias's switched resistor
Cro_ia_p ia_p 0 30f
Cro_ia_n ia_n 0 30f
Cro_qa_p qa_p 0 30f
Cro_qa_n qa_n 0 30f
Cro_ib_p ib_p 0 30f
Cro_ib_n ib_n 0 30f
Cro_qb_p qb_p 0 30f
Cro_qb_n qb_n 0 30f
Cbank bank 0 50f
Cmon ck_mon 0 10f
Cbias ck_bias 0 20f

.save v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3) v(bank)
+ v(xclock.release) v(xclock.clock_p)

.options klu
.control
set wr_vecnames
set wr_singlescale

* 64 releases a 64th of a period apart, ending before the next one. Each
* table carries the source instant of its first release and the step, so
* that the script knows every release's phase.
tran 10p 668n
let tck = 1 / 867.84e6
let release_first = time * 0 + 5e-9
let release_step = time * 0 + tck / 64
wrdata release.dat v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
+ v(bank) v(xclock.release) v(xclock.clock_p) release_first release_step

* The synchroniser's decision point is where a later release of clear
* moves the divider's hold a whole period later, the largest jump of the
* delay from clear to the hold between neighbouring releases.
let vmid = 0.5 * v(vdd)[0]
let jump = 0
let jump_at = 1
let k = 1
while k <= 64
  meas tran clear_fall when v(clear)=$&vmid fall=$&k
  meas tran hold_fall when v(xclock.release)=$&vmid td=$&clear_fall fall=1
  let delay = hold_fall - clear_fall
  if k > 1
    if delay - delay_last > jump
      let jump = delay - delay_last
      let jump_at = k - 1
      let delay_lo = delay_last
      let delay_hi = delay
    end
  end
  let delay_last = delay
  let k = k + 1
end
let lo_units = (jump_at - 1) * 6561
set lo = "$&lo_units"
set step = 6561
set delay_lo = "$&delay_lo"
set delay_hi = "$&delay_hi"

* Four times over, 8 releases divide the interval between the two
* releases around the jump into nine, down to a 419904th of a period,
* 2.7 fs, and the jump among those ten releases bounds the next interval.
* A release near the decision point leaves a flop to resolve from a small
* imbalance, so these runs take a 1 ps step.
set level = 1
repeat 4
  let step_units = $step / 9
  let first_units = $lo + step_units
  let tck = 1 / 867.84e6
  let first_s = 5e-9 + first_units * tck / 419904
  let step_s = step_units * tck / 419904
  let stop = first_s + 7 * (9 * tck + step_s) + 7 * tck + 1e-9
  set step = "$&step_units"
  set first = "$&first_units"
  set stop = "$&stop"
  alterparam first_units = $first
  alterparam step_units = $step
  reset
  tran 1p $stop
  let tck = 1 / 867.84e6
  let first_s = 5e-9 + $first * tck / 419904
  let release_first = time * 0 + first_s
  let release_step = time * 0 + $step * tck / 419904
  wrdata release_fine_{$level}.dat v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
  + v(bank) v(xclock.release) v(xclock.clock_p) release_first release_step
  let vmid = 0.5 * v(vdd)[0]
  let delay_last = $delay_lo
  let jump = 0
  let jump_at = 0
  let k = 1
  while k <= 9
    if k <= 8
      meas tran clear_fall when v(clear)=$&vmid fall=$&k
      meas tran hold_fall when v(xclock.release)=$&vmid td=$&clear_fall fall=1
      let delay = hold_fall - clear_fall
    else
      let delay = $delay_hi
    end
    if delay - delay_last > jump
      let jump = delay - delay_last
      let jump_at = k - 1
      let delay_lo = delay_last
      let delay_hi = delay
    end
    let delay_last = delay
    let k = k + 1
  end
  let lo_units = $lo + jump_at * $step
  set lo = "$&lo_units"
  set delay_lo = "$&delay_lo"
  set delay_hi = "$&delay_hi"
  let next = $level + 1
  set level = "$&next"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
