# Real-number model

model/notchrx.sv is the macro as a real-number SystemVerilog model. It holds
the analog core (model/notchrx_core.sv) and the wake-up sequencer's own RTL
(rtl/sequencer.sv with the kit's clock gate), so pd, clk16, ready and bank
behave as on the chip. It runs in Icarus (`make model` compiles it with its
testbench, model/notchrx_tb.sv). The model bench `model` characterises the
blocks at each corner, runs the model with those parameters and compares it
with one short transistor beat. The records that are too long for CI, the
response from 200 to 700 MHz and the compression from -60 to -10 dBm, come
from the same model with the parameters of the bench's run at tt.

## What the model holds

The LNTA is a current source i = Gm*(v - a3*v^3), where v is the pin
voltage, with its output resistance Rout and the capacitance Cp on iout. The
cubic is held at its peak beyond 1/sqrt(3*a3), so the current saturates
rather than turning back. A branch of Rfold in series with Cfold hangs on
iout beside them. It stands for the LNTA's fold node, which iout sees through
the cascode, and it makes the LNTA's output conductance rise with frequency
as the transistors' does, from 14 uS at the window rate to 49 uS at the
carrier and 368 uS at 3.47 GHz (tt). A single Rout cannot hold both the slow
leak of a tap's charge and the loss at the steps that iout takes at every
tap change. iout is switched through Ron onto one of eight
capacitors Cs, in the chip's tap order:

| Tap | Bank | Capacitor |
|---|---|---|
| 0, 4 / 8, 12 | A / B | I+ |
| 1, 5 / 9, 13 | A / B | Q+ |
| 2, 6 / 10, 14 | A / B | I- |
| 3, 7 / 11, 15 | A / B | Q- |

Every edge of ck_p starts a tap, and the first tap after clear is released
(two ck_n edges later) is tap 0. Bank A is lifted over taps 9 to 12 and
discharged to vcm at the start of tap 13, bank B over taps 1 to 4 and at
tap 5. bank falls at the start of tap 12 and rises at tap 4, one tap ahead of
the hold's end as on the chip, so a read 0.35 ns after a bank edge finds the
held bank settled. A held output is the readout's level plus its gain times
the plate's voltage, scaled by Cs over the plate's capacitance while held.
Outside the hold the outputs follow the plates without the lift and are
clipped at 0 V.

The model integrates between the events of rf_in and an absolute grid of 16
steps a tap. rf_in is taken as constant between its own changes, so the
integral is exact for the stimulus that it gets. The nodes (iout, the active
capacitor when Ron separates it, and the fold branch) are solved by backward
Euler, which keeps their charge exactly. Without Ron, iout and the active
capacitor are one node. A first version used trapezoid steps on a grid of its
own, which drifted against the testbench's input grid. That modulated the
input's delay by up to 9 ps over the beat and put spurs at -48 dBc beside
the tone, so that a 40-sample fit read 0.07 dB high. The event-driven
integration removed them (commit 287ec3f).

A phase gap (parameter GAP) can be given, during which iout holds its charge
alone. At 50 and 90 ps it moved the gain by 0.003 dB, because the charge
that iout gathers in the gap goes to the next tap as the tap edge would have
sent it, so the bench leaves it at 0.

## Characterisation

The bench writes three decks into its run folder, each on the corner's
header and netlist (the sampler extracted, every other block as schematic):

| Deck | Circuit | Figures |
|---|---|---|
| blocks (bench/model_blocks.sp) | LNTA copies as in bench/s11.sp, sampler copies, readout | gm_ms (short-circuit, 437.31 MHz), the LNTA's output conductance at 108.48 MHz, 433.92 MHz and 3.47 GHz (rout_kohm, rout_rf_kohm, rout_high_kohm) and its capacitance at 433.92 MHz (cout_ff), cp_ff (iout with every switch open, 433.92 MHz), cs_pf and cs_hold_pf (a top plate with its follower and ADC load at 10 MHz, while integrating and while lifted), ron_ohm (10 mV across switch a0 at vcm), hold_shift_v (the lift's share of vcm on a floating plate), readout_gain and readout_level_v (the follower at the hold level), pin impedance at 437.31, 440 and 445 MHz |
| cubic (bench/model_cubic.sp) | LNTA with its iout into 1 nF, two 6 mV tones at 440 and 445 MHz on the pin from a voltage source | a3_per_v2 from the products at 435 and 450 MHz over 20 to 220 ns, corrected for the tones' own compression |
| beat (bench/model_beat.sp) | notchrx_core as in bench/frontend.sp, 437.31 MHz at -60 dBm from 20 ns | transistor_gain_db, transistor_top_gain_db |

Rout, Cp, Rfold and Cfold follow from the LNTA's admittance. The branch's
conductance rises as x^2/(1 + x^2)/Rfold with x = w*Rfold*Cfold, so the ratio
of the rises from 108.48 MHz to 3.47 GHz and to 433.92 MHz fixes
Rfold*Cfold, and the rest follows (model::fold_branch). Rout is what is left
of the conductance at 108.48 MHz, and Cp is cp_ff with the branch's share at
the carrier taken out. The bench prints them as model_rout_kohm,
model_cp_ff, fold_r_kohm and fold_c_ff.

Cs is read at 10 MHz because at the carrier the bottom-plate switch's
resistance in series shows as a lower capacitance (2.47 pF against 2.51 pF
at tt). The pin is driven from a voltage source in the cubic deck so that the
products are those of the current against the pin voltage, which is the
model's input.

## Gain comparison

Both gains are pin voltage to differential held I/Q at the outputs, read at
the instants of scripts/iq.tcl. The transistor beat starts 5 ns after clear
falls and is read over 40 instants from 100 ns, which ends the run at 290 ns.
40 instants are 0.62 of a beat cycle, so scripts/model.tcl fits each of I and
Q with an offset per bank, a common drift and the 3.39 MHz tone, and takes
the RMS of the fitted I - jQ, which is the figure iq::magnitude_rms reads
from a whole beat. The pin amplitude is fitted over the same span with the
clock's feedthrough at 433.92 and 867.84 MHz beside the tone, because over a
short span that feedthrough leaks into the tone's phasor by up to 5%. The
model runs the same tone on the same tap phase after ready and is read the
same way.

On the transistor beat of tt, the fit from 100 ns reads 26.41 and 26.40 dB
for 40 and 64 instants, and 26.33 dB from 150 ns. Reads that start before
100 ns come out up to 0.3 dB higher while the circuit is still settling
after clear. The frontend bench, whose beat starts at 190 ns, read 26.46 dB
in the CI run of 8578409.

## IIP3

Two tones at 440 and 445 MHz, -40 dBm of available power each, drive the
model. The pin amplitudes come from the available power into the pin
impedance at each frequency. The record is 1024 read instants (4.72 us)
through a four-term Blackman-Harris window, each bank's mean removed, and
the products at 435 and 450 MHz (1.08 and 16.08 MHz of I - jQ) are read
against their own tones. A window is used because whole cycles of every tone
and product at 216.96 MS/s would need 25 us. iip3_dbm is the lower of the
two sides. The model's only nonlinearity is the LNTA's cubic, so this IIP3 is
the LNTA's as seen through the sampler's response.

## Results

`signoff sim signoff/notchrx.toml model --corner C`
on commit 779082c, one corner after the other on a machine shared with
other runs. The sampler is extracted and every other block is schematic.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_db (model less transistors, row -1 to 1) | 0.209 | 0.274 | 0.399 |
| model_gain_db | 26.616 | 23.981 | 28.433 |
| transistor_gain_db | 26.407 | 23.708 | 28.034 |
| transistor_top_gain_db (top plates) | 26.924 | 24.184 | 28.624 |
| iip3_dbm (stretch row, at least -18) | -11.14 | -15.14 | -7.13 |
| gm_ms | 30.00 | 24.43 | 34.05 |
| rout_kohm, model_rout_kohm | 71.4, 87.5 | 89.8, 112.0 | 29.1, 32.2 |
| cp_ff, model_cp_ff | 122.5, 78.9 | 119.6, 86.0 | 131.8, 73.1 |
| fold_r_kohm, fold_c_ff | 2.43, 47.9 | 3.38, 37.7 | 1.71, 64.0 |
| cs_pf, cs_hold_pf | 2.510, 2.493 | 2.808, 2.789 | 2.233, 2.216 |
| ron_ohm | 231.7 | 269.3 | 231.2 |
| readout_gain | 0.9424 | 0.9467 | 0.9346 |
| a3_per_v2 | 275 | 554 | 125 |
| CPU (s): beat, blocks, cubic | 275, 29, 22 | 216, 31, 21 | 301, 41, 31 |
| cpu_s (whole bench, Icarus included) | 387 | 311 | 423 |

The model follows the corners as the transistors do: from tt it drops by
2.64 dB to ss_cold (transistors 2.70 dB) and rises by 1.82 dB to ff_hot
(1.63 dB). At tt the frontend bench's gain formula falls 0.60 dB short of
the transistors in the CI run of 8578409, at ss_cold 3.23 dB. The model
holds that shortfall because it uses the corner's own Gm and Cs (24.4 mS
and 2.79 pF at ss_cold against the formula's 25 mS and 2.3 pF, 1.9 dB
together), the readout's loss (0.47 dB) and Cp's charge sharing.

## Where the model reads high

The model reads 0.2 to 0.4 dB above the transistors at every corner. These
runs, ngspice and Icarus by hand, all at tt on the cells of commit 287ec3f,
narrow down where that comes from:

| Check | Transistors | Model, same parameters, no fold branch |
|---|---|---|
| Ideal LNTA (Gm 30 mS, Rout 71.4 kohm, 91.9 fF) into the extracted array, the array bench's ideal gates, top plates over 40 instants from 100 ns (`array_exp`) | 27.09 dB | 27.14 dB |
| The real LNTA, its pin driven from a voltage source, into the same array and gates (`array_lnta`) | 27.21 to 27.26 dB | 27.36 dB with the 30.77 mS that the cubic deck reads with that drive |
| AC of the LNTA with one closed switch path, 437.31 MHz (`ac_load`) | top plate 4.105 per pin volt | 4.12 |
| Full core (the bench's beat), top plates | 26.92 dB | 27.20 dB (26.69 dB at the outputs, less the readout's 0.52 dB) |

The array and its switching are modelled to 0.05 dB, and the LNTA's small
signal response at the carrier to 0.04 dB. The real LNTA under the tap
changes loses another 0.1 to 0.15 dB against a model with one Rout, because
iout steps at every tap and meets the LNTA's output admittance far above the
carrier. Its conductance is negative below 86 MHz (the common-mode loop),
14 uS at 109 MHz, 51 uS at 458 MHz and 474 uS at 5 GHz, with 91 fF near the
carrier and 68 fF at 5 GHz (`yout`). The fold branch takes 0.07 to 0.09 dB of
the error away at the three corners (commit 779082c against 287ec3f). The
rest, about 0.2 dB, appears only in the full core, with the clock
generator's own phases and the core's bias and vcm in place, and was not
split further. The next step would be the phases bench's gate waveforms in
place of ideal tap edges, which is not built.

## Records outside CI

`make model-response` writes build/model/response.csv (frequency_mhz,
gain_db) and `make model-compression` writes build/model/compression.csv
(power_dbm, gain_db). Both take the parameters of `signoff sim ... model
--corner tt`, which the target runs first into build/model/signoff (about
7 CPU minutes). The response takes about 30 CPU minutes in four model runs
side by side, and the compression about 1. The response steps one tone at a time over the bins of a
128-sample record (1.695 MHz), from 200.01 to 698.34 MHz, at 1 mV on the pin,
so every record holds whole cycles of its baseband tone, and reads the RMS
of I - jQ with nothing removed, so that tones which land on DC count too. The
compression steps the available power at 437.31 MHz from -60 to -10 dBm in
2 dB steps, 64 instants (one beat) each.

With the parameters of the tt run above (commit 779082c), the response reads
26.61 dB at 437.31 MHz, -3.65 dB at 654.27 MHz (a rejection of 30.26 dB,
against 30.74 dB on the transistors in the CI run of 8578409) and -5.80 and
-11.54 dB at the notches, 216.96 and 650.88 MHz. The compression reads
26.61 dB at -60 dBm, 26.43 dB at -28 dBm (-0.18 dB, against -0.34 dB on
the transistors in that CI run), 25.41 dB at -20 dBm and 17.93 dB at
-10 dBm.

The model's Gm is a single number from 437.31 MHz, so the response holds the
sampler's frequency response and Cp's charge sharing but not the LNTA's own
roll-off or the match across 200 to 700 MHz. The compression holds only the
LNTA's cubic, so the readout's and the sampler's own limits are not in it.
