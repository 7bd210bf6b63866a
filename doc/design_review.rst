Design review
=============

The plan was reviewed before any design work, and a second set of cases came
later from reading the plan and the specification. Each finding below names
the case that fails, how severe it is, what was done, and the test or run in
this repository that covers it. Findings R1 to R10 are from the first review,
S1 to S5 from the second, and L1 to L10 from the review of the first
transistor-level cut, which read its netlists and the waveforms of a CI run.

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
