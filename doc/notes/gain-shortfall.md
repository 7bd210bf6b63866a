# Gain shortfall against the formula

The charge sampler's gain is sqrt(2)·N·Gm·Tf/(π·Cs), 2.074e-9·Gm/Cs. Gm and Cs
both move with the corner, so the formula is only a useful yardstick at the
corner's own values. The frontend bench measures them in the same deck, before
its transient, and prints how far the transistors fall short and where the
difference goes.

## What the deck measures

Beside notchrx_core the deck holds a few small instances on their own supply
(vdd_ac), so that power_mw stays the core's. They share one bias line,
`xbias_ac vdd_ac vss high vbn_ac vbp_ac bias`, and a vcm buffer:

| Instance | Analysis | Figure |
|---|---|---|
| LNTA, iout into 1 nF through a 0 V source | AC at 433.92 MHz, pin driven through 50 ohm | gm_ms, short-circuit current per pin volt |
| LNTA with a sampler copy, every switch open | AC current into iout at 433.92 MHz | iout_cp_ff |
| LNTA alone | AC current into iout at 108.48 MHz | rout_kohm |
| Four cap_mim_m3_1 units, 16.8 by 16.8 um | AC at 433.92 MHz | cs_pf |

These are the s11 bench's circuits, so gm_ms, iout_cp_ff and rout_kohm agree
with that bench within 0.03%. The sampler copy is the drawn array, so
iout_cp_ff includes the extracted wiring. The deck writes the four figures to
small_signal.txt for scripts/frontend.tcl.

## The split

scripts/frontend.tcl forms gain_formula_db from gm_ms and cs_pf, and
gain_shortfall_db as the formula less gain_db. The shortfall is split into four
parts:

| Figure | Meaning |
|---|---|
| shortfall_readout_db | Gain on the held top plates less gain at the outputs (the followers) |
| shortfall_sharing_db | Loss of an ideal sampler with iout_cp_ff on iout against one without |
| shortfall_rout_db | Loss of an ideal sampler whose capacitor leaks through rout_kohm while it is connected |
| shortfall_rest_db | What is left |

The two ideal-sampler losses come from scripts/shortfall.tcl, which steps an
ideal sampler tap by tap at 437.31 MHz with the product's tap order and
discharge, and reads its I/Q magnitude as the bench does. Its tests hold it to
a steady-state solution at the LO (0.520 dB at Cp of 4% and 1.293 dB at 10% of
Cs), to the closed form for a leaking capacitor (1.062 dB at Rout·Cs of one
window, 0.108 dB at ten), and to the design review's rejections of an ideal
sampler (37.4, 31.5 and 26.5 dB at Cp of 0, 4% and 10%).

## Results

`signoff sim signoff/notchrx.toml frontend` at each corner on daa7a26 (extracted
array, every other block schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm_ms | 29.96 | 24.43 | 34.04 |
| cs_pf | 2.298 | 2.592 | 2.023 |
| iout_cp_ff | 118.7 | 118.9 | 131.2 |
| rout_kohm | 76.3 | 91.1 | 29.9 |
| gain_formula_db | 28.64 | 25.83 | 30.86 |
| gain_db | 26.47 | 23.84 | 28.19 |
| gain_shortfall_db | 2.17 | 1.99 | 2.67 |
| shortfall_readout_db | 0.52 | 0.48 | 0.59 |
| shortfall_sharing_db | 0.69 | 0.61 | 0.86 |
| shortfall_rout_db | 0.03 | 0.02 | 0.08 |
| shortfall_rest_db | 0.93 | 0.88 | 1.13 |

On 198eb41, before the load cascode's reference changed, the same deck gave
formulas of 28.66, 25.83 and 30.86 dB and shortfalls of 2.20, 2.00 and
2.68 dB, as the design review found by hand.

Part of the rest is known. The four MIM units are Cs as the kit models it, but
the extracted array puts about 4.6% more on each top plate
(doc/notes/sampler-layout.md), about 0.4 dB. The phase gaps, during which the
LNTA charges iout alone, and the swing of iout against the LNTA's output
admittance far above the carrier (doc/notes/model.md) have not been split out.
