# Phase gaps at the ends of the swing

A switch conducts once its gate passes its source plus its threshold. The
phases bench has read the gaps at vcm plus threshold (doc/notes/clock-phases.md),
but under the -28 dBm beat iout, the drain shared by all integration switches,
moves from about 0.30 V under vcm to 0.34 V over it. With iout low, a switch
that passes current out of its capacitor has iout as its source, so it turns
on earlier and off later, and the gap narrows toward an overlap that would
share charge between I and Q directly. With iout high the gap widens.

## How it is read

Two more copies of the integration switch in bench/phases.sp have their
sources at vcm less swing_low (0.30 V) and vcm plus swing_high (0.35 V), the
largest excursions that the frontend bench records at tt, ss_cold and ff_hot
(iout_min_v and iout_max_v on daa7a26). scripts/phases.tcl reads every gap at
each of the three thresholds:

| Figure | Meaning |
|---|---|
| gap_min_ps | Least gap at vcm plus threshold (rows phase_gap and phase_gap_least) |
| threshold_low_v, gap_low_ps | Threshold and least gap with the source at iout's lowest point |
| threshold_high_v, gap_high_ps | The same at iout's highest point |
| gap_swing_min_ps | The less of gap_low_ps and gap_high_ps (row phase_gap_swing and its crossings) |

## Results

`signoff sim signoff/notchrx.toml phases` at each corner on 4e06143, whose
clock generator is that of 198eb41:

| Corner | gap_min_ps | gap_low_ps | gap_high_ps |
|---|---|---|---|
| tt | 49.5 | 34.5 | 77.8 |
| ss_cold | 92.4 | 68.9 | 472 |
| ff_hot | 20.1 | **8.1** | 37.3 |
| ss, 1.62 V, 125 C | 80.1 | 56.9 | 128.5 |
| ff, 1.62 V, 125 C | 51.0 | 32.5 | 83.2 |
| ff, 1.98 V, -40 C | 20.9 | **10.5** | 38.2 |

At ss_cold with the source at iout's highest point the threshold (1.66 V) is
above the gate's high level, so the switch barely conducts: the 472 ps is the
switch running out of overdrive, which doc/notes/lnta-swing.md holds as a row
of its own. At ff_hot the gap with iout low is 8.1 ps, and 10.5 ps at 1.98 V
and -40 C, under the 20 ps aim, so phase_gap_swing and
phase_gap_swing_fast_cold are missed.

## Attempts

The gap comes from the divider: each phase ends on the early, falling output
of one flop pair and starts on the later, rising output of the other. It
scales with gate delay, 20 ps at ff_hot against 92 ps at ss_cold, and every
picosecond added at ff_hot adds three to five at ss_cold, where the gap
already lets iout step by 0.16 V in each handover. Tried on the phase path,
with the phases bench at ff_hot and ss_cold (scratch copies of
spice/clock_gen.spice, not kept):

| Phase path | gap_low_ps, ff_hot | gap_min_ps, ss_cold |
|---|---|---|
| as drawn | 8.1 | 92.4 |
| two phase gates in parallel on each switch | 10.1 | 123.0 |
| rise inputs through two cg_inverter_drive | 69.4 | 194.7 |
| rise inputs through two cg_inverter | 172.3 | phases lost |
| divider outputs through a NAND2 with both inputs tied and a cg_inverter_strong, which delays rising edges more than falling ones | 15.2 | 125.9 |

None reaches 20 ps at ff_hot without a much larger gap at ss_cold. A fine,
rise-only delay needs a cell of its own in the clock generator's phase gate,
which is where the next attempt belongs.
