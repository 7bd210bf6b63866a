* notchrx release: the clock generator's start after clear, at 64 release phases across one clock period and in single releases that close in on the synchroniser's decision point
.include $ROOT/spice/clock_gen.spice
.param tck={1/867.84e6} tedge=80p

* In use clear comes from the clk16 domain, so its release may fall at any
* phase of ck. The run across the period asserts clear for two clock
* periods and releases it for nine, and each cycle is a 64th of a period
* longer than eleven periods, so that successive releases step through the
* phase. A single release (single=1) falls once, four periods earlier at
* the same phase, since clear sets every flop from the operating point on,
* and every such run is the same up to its release. The first flop then
* decides at the first rise of its clock, half a period after the clock's
* first edge. Its phase is counted
* in units of a 612220032th of a period, 128 times 9^7, given in three
* parts (q*729 + r1)*6561 + r2 that each pass through alterparam exactly.
.param single=0 q=0 r1=0 r2=0
.param tphase={((q*729 + r1)*6561 + r2)*tck/612220032}
.param tfirst={5n - single*4*tck + tphase}
.param tlow={(1 - single)*9*tck + single*1}
.param tcycle={(1 - single)*(11*tck + tck/64) + single*2}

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
+ v(xclock.release) v(xclock.clock_p) v(xclock.sync_2) v(xclock.sync_clock)

.options klu
.control
set wr_vecnames
set wr_singlescale

* 64 releases a 64th of a period apart. The run ends at 816 ns, after the
* last release's window closes at 815.1 ns and before a 65th release would
* fall at 817.4 ns. Each table carries the source instant of its first
* release and the step, so that the script knows every release's phase.
tran 10p 816n
let tck = 1 / 867.84e6
let release_first = time * 0 + 5e-9
let release_step = time * 0 + tck / 64
wrdata release.dat v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
+ v(bank) v(xclock.release) v(xclock.clock_p) v(xclock.sync_2) v(xclock.sync_clock) release_first release_step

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
    end
  end
  let delay_last = delay
  let k = k + 1
end

* Single releases half a step before the earlier release of that pair and
* half a step after the later one bound the decision point, as a release
* that follows others may decide a little differently (level 0). Seven
* times over, 8 single releases then divide the interval into nine, down
* to 4 units, 0.0075 fs, and the largest jump among those ten releases
* bounds the next interval. Vectors belong to the plot of one run, so
* what passes between runs is kept in variables: the interval's start in
* its three parts and the delays, which need only six digits.
let lo_u = (2 * jump_at - 3) * 4782969
let lo_q = floor(lo_u / 4782969)
let lo_r = lo_u - lo_q * 4782969
let lo_r1 = floor(lo_r / 6561)
let lo_r2 = lo_r - lo_r1 * 6561
set lo_q = "$&lo_q"
set lo_r1 = "$&lo_r1"
set lo_r2 = "$&lo_r2"

* Every single release runs from 0 to the same stop, 9.2 ns after the
* interval's start, and keeps its last 9.4 ns: the fifth integration
* pulse ended at most 8.55 ns after clear's fall in any single release at
* any corner, and the bank's first edge at most 8.25 ns (CI run of d048920).
let tck = 1 / 867.84e6
let start = 5e-9 - 4 * tck + lo_u * tck / 612220032 - 0.2e-9
let stop = start + 9.4e-9
set start = "$&start"
set stop = "$&stop"
alterparam single = 1

set run = 0
set level = 0
repeat 8
  if $level = 0
    set step_exp = 7
    set count = 2
  else
    let step_exp = 7 - $level
    set step_exp = "$&step_exp"
    set count = 8
    set delay_last = $delay_lo
    set jump = 0
    set jump_at = 0
  end
  set k = 1
  repeat 8
  if $k <= $count
    let step_u = 4 * 9 ^ $step_exp
    let u = ($lo_q * 729 + $lo_r1) * 6561 + $lo_r2 + $k * step_u
    if $level = 0
      let u = u - step_u
    end
    let uq = floor(u / 4782969)
    let ur = u - uq * 4782969
    let ur1 = floor(ur / 6561)
    let ur2 = ur - ur1 * 6561
    alterparam q = $&uq
    alterparam r1 = $&ur1
    alterparam r2 = $&ur2
    set run_q = "$&uq"
    set run_r1 = "$&ur1"
    set run_r2 = "$&ur2"
    reset
    tran 1p $stop $start
    let tck = 1 / 867.84e6
    let u = ($run_q * 729 + $run_r1) * 6561 + $run_r2
    let release_first = time * 0 + 5e-9 - 4 * tck + u * tck / 612220032
    let release_step = time * 0
    let next = $run + 1
    set run = "$&next"
    wrdata release_single_{$run}.dat v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
    + v(bank) v(xclock.release) v(xclock.clock_p) v(xclock.sync_2) v(xclock.sync_clock) release_first release_step
    let vmid = 0.5 * v(vdd)[0]
    meas tran clear_fall when v(clear)=$&vmid fall=1
    meas tran hold_fall when v(xclock.release)=$&vmid td=$&clear_fall fall=1
    let delay = hold_fall - clear_fall
    if $level = 0
      if $k = 1
        set delay_lo = "$&delay"
      else
        set delay_hi = "$&delay"
      end
    else
      if delay - $delay_last > $jump
        let jump = delay - $delay_last
        set jump = "$&jump"
        let jump_at = $k - 1
        set jump_at = "$&jump_at"
        set delay_new_lo = $delay_last
        set delay_new_hi = "$&delay"
      end
      set delay_last = "$&delay"
    end
  end
    let next = $k + 1
    set k = "$&next"
  end
  if $level > 0
    if $delay_hi - $delay_last > $jump
      set jump_at = 8
      set delay_new_lo = $delay_last
      set delay_new_hi = $delay_hi
    end
    set delay_lo = $delay_new_lo
    set delay_hi = $delay_new_hi
    let step_u = 4 * 9 ^ $step_exp
    let lo_u = ($lo_q * 729 + $lo_r1) * 6561 + $lo_r2 + $jump_at * step_u
    let lo_q = floor(lo_u / 4782969)
    let lo_r = lo_u - lo_q * 4782969
    let lo_r1 = floor(lo_r / 6561)
    let lo_r2 = lo_r - lo_r1 * 6561
    set lo_q = "$&lo_q"
    set lo_r1 = "$&lo_r1"
    set lo_r2 = "$&lo_r2"
  end
  let next = $level + 1
  set level = "$&next"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
