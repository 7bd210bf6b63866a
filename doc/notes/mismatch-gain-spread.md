# Gain spread under mismatch

The design aim before drawing was a gain spread within 0.5 dB over the six
mismatch samples. The CI run of commit 5ca84eb (extracted array, LNTA second
cut) gives much more:

| Corner | Nominal gain (dB) | Samples' gain (dB) | Samples' top-plate gain (dB) | Rejection (dB) |
|---|---|---|---|---|
| tt | 26.41 | 24.32 to 27.69 | 24.84 to 28.21 | 30.51 to 30.91 |
| ff_hot | 28.10 | 26.84 to 28.04 (samples 2, 3, 4, 6) | 27.43 to 28.63 | 29.15 to 30.01 |

Samples 1 and 5 at ff_hot were refused by the pin-level check in that run
(doc/notes/source-level-check.md). Every sample keeps the gain row (22 dB)
with more than 2.3 dB to spare, and rejection hardly moves.

## Cause: the bias core's offset

The spread comes from the constant-gm core in xschem/bias.sch, not from the
LNTA's own devices or the sampler. The first cut's core is one copy of M1, M2
(pfet_01v8 8/1), M3 and M4 to M7 (nfet_01v8_lvt 2/0.5) and R1. The kit draws
one threshold offset per device, 5.5 mV (one sigma) for a 2/0.5 lvt NMOS and
2.1 mV for an 8/1 PMOS. The core holds only about 75 mV across R1, so an
offset of a few millivolts between M3 and M4 to M7, or between M1 and M2,
moves the reference current by ten percent or more. Every current of the LNTA
is mirrored from vbn, and its short-circuit Gm follows.

The six tt samples of the CI run, read at the start of each run (the first
transient point, which the run logs print):

| Sample | 1 | 5 | 2 | 4 | 3 | 6 |
|---|---|---|---|---|---|---|
| Voltage on R1 (mV) | 88.2 | 82.8 | 75.8 | 74.1 | 62.8 | 59.2 |
| vbn (mV) | 719.2 | 713.6 | 705.1 | 701.4 | 687.4 | 688.9 |
| gain_db | 27.69 | 27.22 | 26.35 | 26.16 | 24.68 | 24.32 |
| cm_drift_beat1_mv | 7.9 | 16.4 | 26.3 | 23.8 | 29.8 | 32.6 |

The core current spreads by a factor of 1.49 (59.2 to 88.2 mV on the same
resistor), and the gain follows it at almost 1 dB per dB: a straight line
through samples 1 and 6 predicts the other four within 0.15 dB. The nominal
core holds 75.2 mV (an operating point of the bias without mismatch, ngspice by hand).
The drift of the held common mode in beat 1 follows the bias current too: weak
bias, more drift. With the bias's mismatch removed, samples 1 and 6 both drift
by 15 to 16 mV (next section).

## The runs that show it

Two of the CI decks were run again by hand (ngspice, one thread, the CI
deck and cells of commit 5ca84eb, 437.31 MHz beat only, ending at 500 ns).
The bias cell's devices were
pointed at renamed copies of the kit's models whose mismatch factor is 0. The
copies still draw their random numbers, so every other device keeps the draw
it had in CI: a copy with the factor left at 1 reproduces the CI operating
point to every printed digit. Beat 1 is read with the procedures of
scripts/frontend.tcl, called on beat 1 alone by a short script that was not kept.

| Sample | gain_db in CI | gain_db, bias without mismatch | top_gain_db, same | cm_drift_beat1_mv, same |
|---|---|---|---|---|
| 1 | 27.69 | 26.44 | 26.96 | 16.4 |
| 6 | 24.32 | 26.12 | 26.64 | 15.2 |

With the bias's mismatch removed, the two extreme samples come within 0.32 dB
of each other (from 3.37 dB), both within 0.3 dB of the nominal 26.41 dB.

A fixed-seed mismatch run of the LNTA's short-circuit Gm (the xlnta3 circuit
of bench/s11.sp with bias and vcm_buffer, op and one AC point, 40 seeds at tt,
the cells of commit c4eb495, ngspice by hand) splits the blocks the same
way:

| Mismatch in | Bias current (M9) sigma | Gm sigma | Gm range over 40 seeds |
|---|---|---|---|
| every device | 9.4% | 7.8% | 2.48 dB |
| every device but the bias | 0 | 1.9% | 0.73 dB |
| the bias core's NMOS only (M3 to M7) | 7.5% | | |
| the bias core's PMOS only (M1, M2) | 5.6% (by difference) | | |

## Eight cores, tried and taken back

Commit c4eb495 made the core eight copies of the first cut's core in parallel
(M1 to M7 and R1, copies M1_2 to R1_8), on the same nodes vbp, core_gate and
degen. Each
device keeps the first cut's geometry, so every node voltage, every mirrored
current and the corner tracking stay as they were; only the core's own current
is eight times larger. The core's
offset then averages over eight draws per device.

Two other mends were tried first and dropped, both on this mismatch bench and
the start-up deck (bench/startup.sp at ss_cold, ngspice by hand):

| Attempt | Bias current sigma (40 seeds) | Start-up at ss_cold (us) | Nominal M9 current tt, ss_cold, ff_hot (uA) |
|---|---|---|---|
| First cut | 9.4% | 0.181 | 41.7, 28.1, 63.2 |
| Longer devices, 48/6 PMOS and 16/4 lvt NMOS, own core node and an output copy | 2.4 to 2.9% | 0.704 | 41.6, 27.3, 63.9 |
| Same with 16/2 PMOS and 8/2 NMOS | 5.1% | 0.184 | |
| One core of 8 times the width (W 16 lvt, 64/1 PMOS) | | | 40.0, 26.1, 63.0 |
| Eight copies | 3.3 to 4.0% | 0.144 | 41.7, 28.1, 63.5 |

Longer devices slow the core by their gate area: the bias then settles in
0.70 us at ss_cold, which the sequencer's 437 ns wait before clear does not
cover. Wider devices change the lvt device's narrow-width threshold term and
lose 7% of the current at ss_cold, where the Gm row has 5% to spare.

The eight cores cost power. The bias cell alone draws 209 uA at tt (63 uA before),
141 uA at ss_cold (43) and 319 uA at ff_hot (96), that is 0.26, 0.16 and
0.44 mW more (an operating point of the bias cell alone, ngspice by hand).
At ff_hot the frontend bench reads 14.73 mW of the 15 mW row on this branch
(14.20 mW in CI on 5ca84eb, before the vcm buffer's change as well).

## Results with eight cores

Tt samples of commit c4eb495 (eight cores, the vcm buffer's first
stage at three times the current and the LNTA's switch MBF), run by hand as
above with the mismatch deck of 5ca84eb, the 437.31 MHz beat only, ending at
500 ns. The bias has more devices, so sample N
here draws other offsets than sample N in CI, as the CI run of this branch
will. The samples were run in the order of their bias operating points,
lowest and highest vbn first (an operating point of each sample, ngspice by hand).

| Sample | 6 | 4 | 5 | 1 | 2 | 3 |
|---|---|---|---|---|---|---|
| Voltage on R1 at the start (mV) | 71.3 | 80.8 | 77.3 | 77.0 | 75.1 | 74.9 |
| vbn at the start (mV) | 699.3 | 709.9 | 707.7 | 707.0 | 705.5 | 703.3 |
| gain_db | 25.83 | 26.77 | 26.75 | 26.62 | 26.37 | 26.38 |
| top_gain_db | 26.35 | 27.29 | 27.27 | 27.14 | 26.89 | 26.90 |
| cm_drift_beat1_mv | 11.7 | 3.0 | 1.6 | 3.6 | 2.8 | 3.7 |

Over the six samples the gain spreads from 25.83 to 26.77 dB, 0.94 dB (3.37 dB
in CI), and the held common mode drifts by 1.6 to 11.7 mV over beat 1 (7.9 to
32.6 mV in CI). The aim of 0.5 dB is still missed; sample 6 is the low one,
with the weakest bias (71.3 mV on R1, 5% under nominal) and the LNTA's own
share on top. Only beat 1 was run, so these runs give no rejection figure.

The same six seeds on this branch with the first cut's bias hold 59.2 to
88.2 mV on R1 at the start (an operating point of each sample, ngspice by hand),
as in CI, since the first 19 draws still fall on the bias.

The frontend bench at ss_cold (`signoff sim signoff/notchrx.toml frontend
--corner ss_cold` on c4eb495) gives gain 23.75 dB, rejection 31.05 dB, compression -0.55 dB,
power 5.07 mW, least headroom 84.6 mV and held common-mode drift 33.8 mV (CI on
5ca84eb: 23.72, 31.02, -0.53, 4.89 mW, 80 mV and 48.0 mV). held_cm_drift is
still missed there and stays pending. At ff_hot (`signoff sim
signoff/notchrx.toml frontend --corner ff_hot` on c4eb495) eight cores give gain
28.12 dB, rejection 29.36 dB, compression -0.45 dB, power 14.73 mW (of 15),
least headroom 331.6 mV and drift 8.0 mV (CI on 5ca84eb: 28.10, 29.39, -0.45,
14.20 mW, 331 mV, 8.4 mV). The power row keeps 0.27 mW at ff_hot.

The short benches, run by hand from the CI decks of 5ca84eb with this branch's
cells and either bias, move by little:

| Figure, first cut's bias to eight cores | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_ms | 29.93 to 29.93 | 24.31 to 24.31 | 34.03 to 34.16 |
| s11_max_db | -13.28 to -13.27 | -17.15 to -17.15 | -11.47 to -11.42 |
| iout_margin_mv | 211 to 211 | 256 to 256 | 108.2 to 103.8 |
| smallest phase margin (deg) | 67.9 to 68.4 | 67.2 to 67.8 | 69.7 to 70.1 |
| nf_db | 7.83 to 7.71 | 8.18 to 8.01 | 7.96 to 7.86 |

Not run with eight cores: the power-down current (a hand run at ff_hot was cut off
by its own 400 s time-out, so it gives no figure), wakeup, phases and the
mismatch deck's rejection beat. In power-down the copies sit behind the same
clamps as the first core (vbp to vdd, core_gate to vss).

At ff_hot the eight cores leak a little more, and the LNTA runs 0.5% more
current, which costs 4.4 mV of the load cascode's margin (row at least 100 mV).

## What is left

With eight cores the bias current's sigma over 40 seeds is 3.3 to 4.0% (the
eight cores' offset, 2.6% NMOS and 2.0% PMOS, and the M2 to M8 mirror). More
copies would cost about 32 uA (63 uW) at ff_hot each, and the power row has
0.27 mW left there.

The LNTA's own devices give 1.9% of Gm (sigma, 40 seeds, bias without
mismatch). Splitting them on the same bench (each group alone with mismatch):

| Devices with mismatch | Gm sigma |
|---|---|
| MR6, the lvt diode (2.3/0.25) that sets the NMOS cascode's gate vbc | 1.22% |
| MR1 (mirror of vbn) | 0.65% |
| MR2, RR2 (the PMOS reference and its resistor) | 0.48%, 0.42% |
| MR5, RBS | 0.39%, 0.36% |
| MCG, MF and MFC, MC, ML1 and ML2, the loop amplifier, each group | 0.2% or less |

MR6 has 0.58 um2 of gate and a 7 mV offset (one sigma). It moves vbc, and with
it the common-gate device's drain, which has less than 100 mV over its Vdsat at
tt and ss_cold, so its output conductance and the fold node's split move the
Gm. xschem/lnta.sch is not this branch's to edit. Proposed there: MR6 at four
times the length and width (9.2/1, the same W/L and current density, 16 times
the area) would take its share from 1.2% to about 0.3%; a longer lvt device has another
threshold, so RBS would need retuning for the same vbc at every corner.

The loop amplifier's offset (MO1, MO2, 4/1 lvt PMOS) moves iout against vcm by
10.5 mV (one sigma) but leaves Gm alone.

## Why the product keeps one core

The vcm buffer's output stage was doubled at the same time (commit b29e0ff,
doc/notes/vcm-buffer-output-impedance.md), which adds about 0.45 mW at ff_hot.
With both, the power row at ff_hot would read about 15.2 mW against 15 mW, so
the bias is back to its single core (commit 8578409, right after the merge
that brought c4eb495 in, takes it back) and the gain spread under mismatch stays as the CI run reads it. The
cause is known and the figures above stand for the next attempt, which needs
the power first: an LNTA current that does not grow as 1/R with resistors low
(doc/notes/lnta-headroom-1v62.md) would free more than 1 mW at ff_hot, since the
LNTA's common-gate device carries 3.3 mA at ff, 1.62 V and 125 C with
resistors low against 2.3 mA with them high (doc/notes/crossings.md).

## The core sized for matching

With the switched-capacitor bias the LNTA's current no longer grows with
resistors low, so the core could take more area again. Commit 67c0b1b gives
each core branch two vbp units, makes the core devices lvt 8/1 with K of 32
(146 mV on degen at tt), and cascodes the K side from vbn. The note on the bias
core gives the sizes and their reasons. Over the same 40 seeds of `signoff sim
signoff/notchrx.toml s11 --samples 40 --corner tt` the LNTA's Gm sigma falls
from 9.39% (8060096) to 3.18% (67c0b1b), and the M9 current's sigma is 2.47%.
The bias cell draws 19 uA more.

| Mismatch only in (scratch copy, 40 seeds) | M9 current sigma |
|---|---|
| core NMOS, M3 to M7 | 1.41% |
| core PMOS, M1 and M2 | 2.32% |
| output PMOS, M8 | 1.10% |

The PMOS diode M2 is now the largest share, because both M1 and M8 follow
its offset and vbp fixes its length and current density.

Six samples of the whole front end, read with clear held until the bias has
settled, spread by 1.45 dB at tt (25.04 to 26.49 dB) and 1.32 dB at ss_cold
(24.70 to 26.02 dB), so every ss_cold sample keeps the 22 dB row with 2.7 dB
to spare. The aim of 1 dB at tt is still missed by 0.45 dB. The next steps
are four vbp units per branch (1.98% in the scratch runs, at about half the
averaged resistor, so Cr and the reservoir double) and the LNTA's own 2.04% of
Gm sigma, where MR6 is the largest share.
