Design review
=============

The plan was reviewed before any design work, and a second set of cases came
later from reading the plan and the specification. Each finding below names
the case that fails, how severe it is, what was done, and the test or run in
this repository that covers it. Findings R1 to R10 are from the first review,
S1 to S5 from the second, L1 to L10 from the review of the first
transistor-level cut, which read its netlists and the waveforms of a CI run,
N1 to N12 from the review of the corners, the drawn array, the model and the
sequencer, and SC1 to SC9 from the review of the switched-capacitor bias's
plan and from its first CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - Q samples a quarter period after I, so the 437.31 MHz tone lies at
       -3.39 MHz of I + jQ. Read at +3.39 MHz of I + jQ, a correct circuit
       shows about -17 dB of gain and 0.5 dB of rejection.
     - high
     - The complex output is I - jQ. Gain and rejection themselves are now
       read from the I/Q magnitude (S5), which is blind to the sign of Q; the
       +3.39 MHz bin of I - jQ is kept as a diagnostic (gain_bin_db).
     - tests/frontend.test: the ideal sampler reads 27.05 dB and 37.2 dB in
       the bin; the conjugated output reads -17.2 dB and 0.5 dB in the bin
       (conjugate-bin) and an unchanged magnitude (conjugate-magnitude).
   * - R2
     - Charge left on the iout parasitic moves into the next tap. At 10% of
       Cs an ideal sampler rejects 654.27 MHz by only 26.5 dB.
     - high
     - iout is budgeted at 4% of Cs at cap low (80 fF). The fold source
       carries 1.2 mA so that the cascode and load on iout stay small; the
       eight integration switches are lvt with their shared drain on iout.
       With the array drawn and the LNTA's second cut, iout carries 122.5 fF
       at tt and 131.9 fF at ff_hot (`signoff sim` of s11 on 2a7fb7c); the
       excess is on the pending list (L4).
     - bench/s11.sp prints iout_cp_ff; bench/frontend.sp rejection at every
       corner (schematic).
   * - R3
     - The LNTA's DC balance was open loop; the choke's resistance alone moves
       the common-gate current by 0.35 mA to 0.9 mA against the PMOS load.
     - high
     - A continuous-time loop drives the common-gate gate so that the mean
       iout equals vcm. The choke is modelled as 200 nH with its series
       resistance at Q 30 in every bench.
     - bench/stability.sp (both phase margins), bench/frontend.sp (vcm_v,
       iout_min_v, iout_max_v), bench/wakeup.sp (sampler_dc_ua).
   * - R4
     - With vcm at 0.95 V an NMOS switch has no overdrive at ss_cold and the
       readout sink no headroom.
     - high
     - vcm is 0.31*vdd from a switched res_high_po divider and a buffer; the
       switches are NMOS; the bottom plates are lifted to vcm for the hold.
     - bench/frontend.sp: iout extremes and headroom_mv at -28 dBm. The
       switch Ron sweep at slow and cold has not been run yet.
   * - R5
     - A -60 dBm rejection beat gives 0.5 mV at the output, below what the
       simulator's tolerance resolves.
     - medium
     - The rejection beat runs at -40 dBm and reltol is 1e-4.
     - The recorded run at -40 and -50 dBm and at reltol 1e-4 and 1e-5 has
       not been made yet.
   * - R6
     - The CPU budget assumed 250 transistors; runs near signoff's 30-minute
       limit.
     - medium
     - The frontend bench has minutes = 60, the mismatch run six samples,
       every planted fault aims at a short bench.
     - scripts/run_signoff.sh prints each run's CPU time and the total.
       Still open: the clean-clone CI run of 8578409 took 442 CPU minutes
       against 200 (signoff/pending, ci_cpu_budget).
   * - R7
     - In power-down clk16 still clocks the sequencer, and TSPC nodes float
       and drift at 125 C.
     - medium
     - The sequencer gates clk16 after its pd synchroniser; every TSPC node of
       the clock generator is driven in power-down.
     - bench/pdcurrent.sp at every corner: it starts from the power-down
       operating point, where a floating node sits at its leakage balance,
       and averages over 150 ns to 400 ns (1.54 uA at ff_hot, CI run of
       718d7cf, schematic).
   * - R8
     - The first wake-up bench had no sampler and no vcm load; clear was
       released at a fixed cycle.
     - medium
     - The wake-up bench holds the whole macro with ck running. During clear
       the LNTA biases itself as a diode instead of dumping into vcm (see
       doc/notes/lnta-clear.md). The sequencer's wait is set from the
       measured settling.
     - bench/wakeup.sp prints the settling times of bias, LNTA current and
       vcm, and the time ready rises.
   * - R9
     - ready rose without any RF clock, and a supply ramp with pd low left the
       flops in random states.
     - low
     - ready needs clock activity seen by the sequencer, and a lost clock drops
       ready and asserts clear. pd must be high during the supply ramp.
     - tb/sequencer_tb.sv covers ck starting late and ck stopping and
       coming back, and tb/sequencer_reset_tb.sv starts from unknown flop
       states, both on the RTL and the gate netlist (failures 0 and
       unknown outputs 0, signoff sim sequencer on 7b10711,
       doc/notes/sequencer-verification.md).
   * - R10
     - bank was high only during one bank's hold, so one hold end had no edge.
     - low
     - bank is a 108.48 MHz square wave; with S2 each edge leads its hold end
       by one tap.
     - bench/frontend.sp prints bank_lead_min_ps and bank_lead_max_ps.
   * - S1
     - The LNTA loop can pass its phase-margin row and still be unsettled when
       ready rises, because the dump switch and the running sampler load iout
       very differently.
     - high
     - There is no dump into vcm: during clear iout is tied to the common-gate
       gate, which keeps its voltage when clear falls. The loop is opened at
       its amplifier output, with a closed sampler path (200 to 300 ohm to
       vcm, near the 250 ohm that the running sampler averages to).
     - bench/stability.sp; bench/wakeup.sp prints lnta_us and sampler_dc_ua.
       The project's row sampler_dc holds that current within 20 uA at every
       corner. It is now measured (L5) and reads 5.1, 5.3 and 6.5 uA at tt,
       ss_cold and ff_hot (CI run of 8578409).
   * - S2
     - The bank edge that times the ADC ended the hold, so the outputs were
       already falling when the ADC sampled.
     - high
     - Each bank edge leads the end of its bank's hold by one tap. The outputs
       are valid from the edge until 0.35 ns after it; the bench reads them
       there.
     - bench/frontend.sp and scripts/iq.tcl (read_delay_s); bank-lead in
       tests/frontend.test; the project's row bank_lead (at least 350 ps, the
       read instant).
   * - S3
     - Gain could be read at the capacitors' top plates, leaving the readout
       unchecked.
     - medium
     - Gain, rejection and compression are read at the out pins, each with its
       0.5 pF ADC load. The top-plate gain is printed beside them
       (top_gain_db, readout_loss_db).
     - scripts/frontend.tcl; ideal-readout in tests/frontend.test.
   * - S4
     - Gain and rejection could pass on the schematic sampler while the drawn
       iout wiring raises its capacitance.
     - medium
     - The sampler is drawn (layout/sampler.tcl) and the frontend and
       mismatch benches simulate its extracted capacitance in place of the
       schematic cell. The schematic lost its estimated wire loads.
     - signoff/notchrx.toml ([[cell]] sampler with its layout);
       signoff/sampler.toml runs DRC, LVS, extraction and array_rejection
       on the array alone.
   * - S5
     - Single-bin rejection leaves out the unwanted tone's image and the
       differences between banks.
     - medium
     - Gain and rejection are the RMS of the I/Q magnitude over the 64 samples
       of a beat, after each output's own mean is removed.
     - ideal-rejection-magnitude in tests/frontend.test (36.5 dB, against
       37.2 dB in the bin).

Review of the first transistor-level cut
----------------------------------------

LNTA figures are from `signoff sim` of bench s11, stability and frontend at
each corner on the LNTA's second cut (commit 52997ff, frontend on 0891ff7);
the crossings are in doc/notes/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - L1
     - The LNTA's transconductance was read as its input conductance, and a
       check that held iout with a source reported 18.3 mS. That source
       opens the common-mode loop, so neither figure is the short-circuit Gm
       that the gain formula needs.
     - high
     - Gm is read with iout into 1 nF, a short at the LO and open at DC, so
       the loop keeps its bias. The common-gate device went to L 0.35 and the
       cascode now carries 20 bias units. Gm is 30.0, 24.4 and 34.1 mS at
       tt, ss_cold and ff_hot with Zin of 32 to 39 ohm and S11 of -11.5 dB or
       better (CI run of 8578409). The noise estimate and the README use this Gm.
     - bench/s11.sp prints gm_ms, and the project's row lnta_gm holds at
       least 23 mS at every corner; doc/notes/lnta-gm.md.
   * - L2
     - The PMOS load source sat in deep triode and the NMOS cascode had a
       gm/gds near 5, so Rout was 2 to 4 kohm, under one window of Cs.
     - high
     - The PMOS cascode's reference now matches its current density and body
       bias, and both sides are real cascodes (MC at L 0.25, ML2 at L 0.35,
       the fold source cascoded). ML2's gate is now taken from vcm and ML1
       has its own decoupled reference, so ML2 follows the supply. Rout is
       72.6, 90.0 and 29.6 kohm, and the devices on iout keep 131, 221 and
       117 mV over Vdsat (CI run of 8578409). At 1.62 V and 125 C
       with resistors low MC keeps 60 mV and Rout is 13.3 kohm, because the
       constant-gm bias runs the LNTA 40% harder there; this is listed.
     - bench/s11.sp prints rout_kohm and the margins; rows lnta_rout (at
       least 20 kohm) and lnta_iout_headroom (at least 100 mV);
       doc/notes/lnta-output-resistance.md, lnta-pmos-headroom.md,
       lnta-headroom-1v62.md.
   * - L3
     - The mismatch run was made at tt alone, while ff_hot is the worst corner
       for rejection.
     - high
     - The lock was copied again. rejection_mismatch runs at tt and ff_hot.
     - The locked row rejection_mismatch; signoff's lock check.
   * - L4
     - iout carried 104 to 114 fF against 80 fF before any wiring was drawn.
     - medium
     - The array is drawn with its eight integration switches on a 25 um
       spine and brings about 30 fF. The LNTA's output devices grew for L2,
       and iout now carries 122.5, 119.6 and 131.9 fF (LNTA side 91.9, 87.6
       and 102.5; `signoff sim` of s11 on 2a7fb7c). Four attempts are
       recorded, and the item stays listed.
     - bench/s11.sp prints iout_cp_ff with the extracted array;
       doc/notes/lnta-iout-capacitance.md; signoff/pending (iout_parasitic).
   * - L5
     - The sampler's DC current was inferred from the held offset over the
       nominal Tf/Cs.
     - medium
     - The wake-up bench measures it: the drain current of the load cascode
       ML2 less that of the NMOS cascode MC, averaged from ready to the end.
     - scripts/wakeup.tcl (sampler_dc_ua) and tests/wakeup.test; the row
       sampler_dc.
   * - L6
     - The -60 dBm beat was read 25 ns after clear, while the loop still
       moved, and compression read as an expansion.
     - medium
     - The beats start 175 ns after clear falls. Every beat prints the drift
       of the held common mode over its read instants. Compression is the
       strong beat's gain less the weak one's, so it is negative when the
       front end compresses; a positive figure means the weak beat was read
       low.
     - Rows held_cm_drift and mismatch_cm_drift (at most 20 mV);
       doc/notes/frontend-settled-reads.md.
   * - L7
     - Nothing showed the clock generator's phase gaps or overlaps.
     - low
     - A 60 ns bench of the clock generator driving the extracted sampler
       reads each integration gate at vcm plus a switch threshold. The least
       gap is 49.5, 92.4 and 20.1 ps at tt, ss_cold and ff_hot, and no
       phases overlap.
     - bench/phases.sp, scripts/phases.tcl, tests/phases.test; the row
       phase_gap (at least 0 ps); doc/notes/clock-phases.md.
   * - L8
     - CI's CPU time grows with the second mismatch corner and the
       extracted array.
     - low
     - Every deck prints its ngspice CPU time and CI sums them. Runs are as
       long as settled reads need, so the budget is still missed: 442 CPU
       minutes in the CI run of 8578409.
     - scripts/cpu_time.tcl, scripts/cpu_report.tcl, tests/cpu.test;
       doc/notes/ci-cpu-time.md; signoff/pending (ci_cpu_budget).
   * - L9
     - The held common mode wandered by 150 to 250 mV and collapsed at
       ss_cold, because the loop on iout had a 0.5 MHz crossover and little
       range.
     - high
     - A 20 uA OTA senses iout through 200 kohm and drives the common-gate
       gate, with 20 pF. With the running sampler's load the loop crosses at
       4.9, 3.6 and 6.2 MHz with 79, 82 and 77 degrees. During clear iout
       is tied to the gate, and the sequencer now holds clear until the
       stage has reached that diode point at ss_cold (BIAS_WAIT 7). The
       wake-up run compares its last two windows to show its final values
       are final. The LNTA's reference filter is shorted while clear is
       asserted, so the stage is at its diode point some 200 ns before clear
       falls at ss_cold, and the vcm buffer's doubled output stage brings vcm
       back within 1 mV some 100 ns after the sampler starts to load it. The
       wake-up run at ss_cold then reads wakeup_final 0.069% and
       wakeup_held_cm 0.10 mV (1.01% and 70.7 mV before), and the held
       common mode drifts by at most 15.9 mV over a beat at ss_cold, 5.0 mV
       at tt and 4.6 mV in any mismatch sample (48.0, 23.1 and 32.6 mV
       before; CI run of 8578409).
     - bench/stability.sp; bench/loopstep.sp (run by `signoff sim`, no
       row); the frontend's drift rows,
       the wake-up rows wakeup_final and wakeup_held_cm;
       doc/notes/lnta-loop-probe.md, lnta-clear.md, wakeup-final-values.md,
       vcm-buffer-output-impedance.md.
   * - L10
     - Gain and rejection were read from outputs below their range without
       failing.
     - high
     - Every beat prints the lowest output over its own sink's Vdsat.
     - Rows readout_headroom_beats, mismatch_headroom and mismatch_gain;
       tests/frontend.test.

Review of the corners, the drawn array, the model and the sequencer
-------------------------------------------------------------------

The third review read the specification rows at the three corners, the
mismatch run, the drawn array, the model and the sequencer's bench. Its
fixes N1, N2 and N6 are the switched-capacitor bias above. Figures marked
CI are from the CI run of e4a6144.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - N1
     - The bias core's offset spread the gain by 3.1 dB over six mismatch
       samples at tt, which would put ss_cold under 22 dB; mismatch ran at tt
       and ff_hot alone.
     - high
     - The core is sized for matching by width (K = 32, lvt 64/1 units, the
       mirrors at 16/1 and 32/1): the LNTA's Gm sigma fell from 9.39% to
       3.18% over 40 samples. Over six samples the gain now spreads by 0.96 dB
       at tt (25.53 to 26.49 dB), and every ss_cold sample has at least
       24.99 dB (CI).
     - The rows mismatch_gain, mismatch_headroom and mismatch_cm_drift at tt,
       ss_cold and ff_hot; the datasheet's spread table;
       doc/notes/bias-core.md, mismatch-gain-spread.md.
   * - N2
     - The LNTA's current followed 1/R of a poly resistor: gain spread by
       4.4 dB over the corners, S11 reached -10.42 dB, power at ff_hot
       14.71 mW, and the stacks ran out of headroom at 1.62 V and 125 C.
     - high
     - The switched-capacitor bias, so that Gm goes as f Cr and the gain as
       Cr/Cs. The gain spreads by 0.49 dB over the corners, S11 is at most
       -13.43 dB at the corners and -11.04 dB over every crossing, and power
       at ff_hot is 10.72 mW (CI; `make crossings` on 2318354). Gm stays
       within 23 to 32 mS at the corners but reaches 22.35 and 33.21 mS at
       three supply and temperature crossings, and with Gm following Cr the
       stacks are short of room at ss, 1.62 V, 125 C with the passives high
       (Rout 9.26 kohm); both are listed.
     - The rows lnta_gm, s11, s11_crossings, lnta_rout, lnta_rout_crossings,
       lnta_iout_headroom_crossings and active_power_corners; `make
       crossings` (doc/notes/crossings.md).
   * - N3
     - The gain shortfall was read against the formula at 25 mS and 2.3 pF,
       not at the corner's own Gm and Cs.
     - medium
     - The frontend deck measures Gm, Cs, iout's capacitance and Rout beside
       its transient, and prints the formula at those values and the
       shortfall split into readout loss, charge sharing on iout, finite Rout
       and the rest.
     - scripts/frontend.tcl, scripts/shortfall.tcl and tests/shortfall.test;
       the datasheet's shortfall table; doc/notes/gain-shortfall.md.
   * - N4
     - The least phase gap was 20 ps at ff_hot at vcm plus threshold, and
       with the switch's source at the swing's low point it is less.
     - medium
     - The phases bench reads the gap at iout's lowest and highest points
       too. At ff_hot the gap at the low point is 8.1 ps (10.5 ps at 1.98 V,
       -40 C), under the 20 ps aim; four attempts on the phase path are
       recorded and the rows are listed as unmet.
     - The rows phase_gap, phase_gap_least, phase_gap_swing and its
       crossings; doc/notes/phase-gap-swing.md; signoff/pending.
   * - N5
     - Notes cited run folders by machine paths, and the CPU figure came
       from a loaded machine.
     - low
     - Notes cite runs by command and commit. The CPU report prints the
       machine's load beside each total.
     - scripts/cpu_report.tcl and tests/cpu.test; the notes.
   * - N6
     - A switched capacitor has no operating point, so AC, noise and
       operating-point benches would see an open or shorted core.
     - high
     - The small-signal benches take bias_average, whose resistor is the
       switched pair's average, trimmed from the switched resistor's own
       ratio.
     - The row bias_average (within 1% of the switched core at every corner
       and crossing) and its planted fault.
   * - N7
     - The mismatch run did not print power, and the ff_hot margin was
       0.29 mW.
     - medium
     - The mismatch deck prints power_mw. The switched-capacitor bias lowers
       the ff_hot current: the six samples draw 10.31 to 11.06 mW (CI).
     - The row mismatch_power (at most 15 mW in every sample at ff_hot).
   * - N8
     - The LNTA's headroom was read at its DC point, while at -28 dBm iout
       swings by 0.3 V either side of vcm; MC cut off on every positive peak
       at ss_cold, and the integration switch lost its overdrive with iout
       high.
     - medium
     - The frontend and mismatch decks save MC's and ML2's margins, MC's
       current and the switch's threshold, and the script reads them while a
       switch conducts. ML2's gate now comes from a branch 0.1 V over vcm
       and MC carries 12% more current, so MC and ML2 keep 7.4 and 14.0 mV
       at ss_cold, their least corner. MC's least current is 23.6% of its DC
       current there, against 25%. The switch keeps its overdrive at ff_hot
       alone: iout peaks in the tail of each handover between phases, and a
       wider switch and a vcm that tracks its threshold, apart and together,
       did not reach the rows. Those rows are listed as unmet.
     - The rows lnta_swing_mc, lnta_swing_ml2, lnta_swing_mc_current,
       switch_swing_overdrive, switch_swing_ron and the mismatch_swing rows;
       doc/notes/lnta-swing.md, integration-switch-swing.md;
       signoff/pending.
   * - N9
     - The wake-up bench's held common mode averaged both banks at every
       instant, so an error read at about a quarter of its size.
     - medium
     - scripts/wakeup.tcl reads the held bank's outputs at the read instants.
     - tests/wakeup.test: a synthetic 40 mV step at ready fails the row;
       doc/notes/wakeup-held-common-mode.md.
   * - N10
     - A release of clear just before an aux_n edge left the divider stuck at
       ss, 1.62 V, 125 C.
     - high
     - Static synchroniser flops release the divider a fixed delay after
       the edge.
     - The rows release_start and release_lead; doc/notes/clear-release.md.
   * - N11
     - A release of clear after an aux_n edge left the first synchroniser
       flop undecided and the divider stuck.
     - high
     - The first flop takes clear as d, so it decides only at an edge.
     - release_start.
   * - N12
     - A release within femtoseconds of the synchroniser's decision point
       left the divider stuck at ss_cold.
     - high
     - Two more flops, clocked through their own buffer, give the release
       two more periods to resolve.
     - release_start, 58 single releases to 0.0075 fs.

Review of the switched-capacitor bias plan
------------------------------------------

Before the bias was drawn, its plan went to one reviewer who had only the
specification and the architecture. The reviewer built a minimal core of its
own from kit devices at the sizes the plan gave, so its figures show each
mechanism and its size, not the drawn circuit's values. SC9 was found later by
the power-down row in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - SC1
     - A 10 pF reservoir on degen turns the constant-gm core into a
       relaxation oscillator: above 1/(R Cf) the reservoir shorts the
       degeneration and the core's positive loop has a gain above one. The
       first cut's 9.8 pF reservoir made the drawn core swing from 50 to
       290 uA at tt in the same way.
     - high
     - The reservoir is 1.94 pF, and the core's response on vbn falls
       monotonically (0.6 dB of peaking at 3.9 pF, 11.6 dB at 10 pF).
     - The row bias_peaking (at most 1 dB) at every corner and crossing;
       doc/notes/switched-resistor.md.
   * - SC2
     - R Cf of 79 ns leaves the bias no room to settle within the
       sequencer's wait.
     - high
     - R (Cf + Cr) is 21 ns. The bias settles within 1% 162 to 267 ns after
       en with the loads of notchrx_core, and in 0.20 to 0.27 us from a
       supply ramp or a wake-up.
     - The rows startup and startup_crossings; bench/bias_average.sp prints
       settle_ns; the wake-up row.
   * - SC3
     - A clock that starts late, or stops and returns, leaves the core in a
       limit cycle and the sequencer's wait already spent.
     - high
     - A clock detector in the switched resistor holds the core at zero
       current without a clock. The sequencer counts its wait only in clk16
       cycles with RF clock activity seen, and starts it again after a loss.
     - bench/startup.sp (clockless_ua, late_us); the sequencer's testbench
       (clear after a late or returning clock, 430.7 to 487.1 ns) and its
       planted fault sequencer_count_without_clock.
   * - SC4
     - 1/(2 f Cr) is low by the sawtooth's mean, so an averaged core carries
       4% less current than the switched one.
     - medium
     - The averaged resistor is trim (2 Cf + Cr)/(4 f Cr (Cf + Cr)), with
       trim taken from the switched resistor's own ratio.
     - The row bias_average (within 1%) at every corner and crossing, and its
       planted fault switched_resistor_discharge_phase.
   * - SC5
     - The switches' settling does not track the capacitors, and dummies add
       junction capacitance.
     - low
     - W 8 switches with their drains on the top plates and no dummies. The
       ping-pong cancels the channel charge to first order.
     - The row bias_average at ss, 1.62 V, 125 C.
   * - SC6
     - Gm of 23 to 32 mS is out of reach with the supply term of the first
       core: 21.9 mS at ff_hot and 1.62 V by the reviewer's arithmetic.
     - medium
     - The core's K side has cascodes on vbn, so its current does not follow
       vdd. What is left is recorded under N2 below.
     - The row lnta_gm at every corner; the s11 crossings.
   * - SC7
     - A long core at 150 mV on degen moves the common-gate device's gm R
       and runs out of headroom at ss, 1.62 V, 125 C.
     - high
     - The core is lvt at the common-gate device's current per square, with
       K = 32 for 146 mV on degen, and gets its matching from width.
     - doc/notes/bias-core.md (headroom at each corner and crossing); the
       gain spread rows.
   * - SC8
     - A transient deck starts its switched resistor from an arbitrary state
       and spends its first beat on the bias's start.
     - medium
     - bench/bias_average.spice has bias_start, which holds the averaged
       resistor on degen for the operating point alone. The proposed check
       of 0.2% drift over a deck's first 100 ns is not taken, because clear's
       release kicks the bias by 12% for one bank cycle in the real circuit
       too.
     - The frontend, mismatch and model decks; held_cm_drift and
       mismatch_cm_drift.
   * - SC9
     - After a wake-up, with the clock gated and degen grounded by the idle
       switch, the core could stay latched with vbp near ground, because its
       minimum-size power-down clamps could not overcome the widened mirrors.
       The power-down bench found it at ss_cold (6.5 mA, from its operating
       point), and a scratch deck held the latch at every corner.
     - high
     - The clamps on core_gate, vbp and vbn are 4, 2 and 2 um wide.
     - The row bias_power_down on bench/bias_off.sp, which seeks the latch
       from the running levels and powers a running bias down, its planted
       fault bias_weak_clamps, and the locked pd_current row;
       doc/notes/bias-power-down.md.
