* notchrx release: the clock generator's start after clear, at 64 release phases across one clock period
.include $ROOT/spice/clock_gen.spice
.param tck={1/867.84e6} tedge=80p

* In use clear comes from the clk16 domain, so its release may fall at any
* phase of ck. Clear is asserted for two clock periods and released for
* seven, and each cycle is a 64th of a period longer than nine periods, so
* the 64 releases step through one whole period.
.param releases=64 phase_step={tck/releases} tfirst=5n tlow={7*tck} tcycle={9*tck+phase_step}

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

* 64 releases a 64th of a period apart, ending before the next one
tran 10p 668n
wrdata release.dat v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
+ v(bank) v(xclock.release) v(xclock.clock_p)

* The synchroniser's decision point is where a later release of clear
* moves the divider's release a whole period later. It lies between two
* of the releases above, so 16 more, a 512th of a period apart, span it.
let tck = 1 / 867.84e6
let vmid = 0.5 * v(vdd)[0]
let jump = 0
let jump_at = 1
let k = 1
while k <= 64
  meas tran clear_fall when v(clear)=$&vmid fall=$&k
  meas tran hold_fall when v(xclock.release)=$&vmid fall=$&k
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
let fine_first = 5e-9 + (jump_at - 1.5) * tck / 64
let fine_step = tck / 512
let fine_stop = fine_first + 15 * (9 * tck + fine_step) + 7 * tck + 1e-9
set fine_first = "$&fine_first"
set fine_step = "$&fine_step"
set fine_stop = "$&fine_stop"
alterparam tfirst = $fine_first
alterparam phase_step = $fine_step
reset
tran 10p $fine_stop
wrdata release_fine.dat v(vdd) v(clear) v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)
+ v(bank) v(xclock.release) v(xclock.clock_p)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
