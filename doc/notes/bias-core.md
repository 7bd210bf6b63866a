# Bias core

The bias core in xschem/bias_core.sch is a constant-gm reference whose
degeneration is the switched capacitor on degen. It sets gm of its lvt diode
M3 to about 1.9/R, and every bias current in the LNTA's signal path is a copy
of its output on vbn, so the LNTA's Gm goes as f*Cr and the gain as Cr/Cs. Two
things decide how well that holds: how closely the core's own gm follows R
over process, supply and temperature, and how far the core current moves with
device mismatch. This note gives the sizes that serve both and the runs behind
them.

## Circuit

| Device | Size | Role |
|---|---|---|
| M1, M2 | pfet_01v8 16/1, nf 2 | mirror, two vbp units each. M2 is the vbp diode itself, so vbp keeps its meaning (an 8/1 unit at the unit current) |
| M3 | nfet_01v8_lvt 8/1, nf 2 | diode whose gm the loop sets, lvt like the LNTA's common-gate device at a similar current per square |
| M4 to M7 | nfet_01v8_lvt 64/1, nf 16 each | the K side, 32 units of M3 in four devices, sources on degen |
| M19 to M22 | nfet_01v8_lvt 200/0.25, nf 16 each | cascodes of M4 to M7, gates on vbn |
| M8, M9 | pfet_01v8 32/1 and nfet_01v8 20/1, nf 4 | output copy into the vbn diode, as before |

The start-up (M10 to M13), the power-down clamps (M14 to M16) and the en
inverter (M17, M18) are unchanged.

Each core branch carries two units (18.6 uA at tt), twice the first cut's
current, so that M2 and M1 have twice the area at the unit's density. With K
of 32 the loop settles with 146 mV on degen at tt for the same averaged
resistor as before (7.84 kohm, Cr of 588 fF), so the switched resistor keeps
its capacitors. The LNTA's Gm is 27.13 mS there, and 7.82 kohm (Cr of 590 fF)
gives 27.2 mS (the copy of bench/s11.sp described below, on 67c0b1b).

The cascodes hold the drains of M4 to M7 (the node cascode) about 0.1 V above
degen. Without them that drain is vbp, which moves one for one with vdd, and
the core's gm rose by 6 to 8% from 1.62 to 1.98 V at tt even with L of 2 on
the core devices, because the lvt devices' drain conductance at 0.3 V is large.
Their gates sit on vbn rather than core_gate. From core_gate, cascodes small
enough for a quick start left the K side 25 mV or less above degen at ss_cold,
in triode, and the core's part of the tracking below moved by 4 to 12%, while
cascodes large enough (about 1000 um2 of gate at L 0.5) slowed the start-up to
0.85 us at ss_cold. vbn sits about 0.1 V above core_gate, so 200 um2 at L 0.25
keeps the K side 80 mV or more above degen, and that capacitance lands on vbn,
which already carries the LNTA's and readouts' gates.

M3 itself needs no cascode. Its Vds stays at its own Vgs, the K side's stays
near 0.1 V, and the difference no longer depends on the supply.

## Headroom

The K side's stack is degen, then M4 to M7, then the cascodes, under vbp. vbp
is lowest at ss_cold (0.34 V), where degen holds 123 mV, M4 to M7 keep 80 mV
and the cascodes 137 mV, both in weak inversion. This is why degen stays near
150 mV at tt and not higher.

| Corner | Core current per branch (uA) | degen, averaged (mV) | degen, switched (mV) | Bias cell supply (uA) |
|---|---|---|---|---|
| tt | 18.6 | 145.7 | 150.1 | 85 |
| ss_cold | 17.6 | 122.9 | 125.4 | 78 |
| ff_hot | 20.5 | 180.9 | 186.7 | 95 |

The averaged figures are the operating point of bench/s11.sp (averaged
resistor). The switched figures are means over ten clock periods at the end
of a scratch transient of bias_core with switched_resistor, its 108.48 MHz
clock from kit inverters and the loads of bench/startup.sp. The bias cell's
supply current in that transient was 66, 58 and 76 uA with the first cut's
core, so the core costs 19 uA (38 uW at ff_hot).

## Tracking

The LNTA's Gm times the averaged resistor splits into the core's part,
I(M9)*R*(gm/Id of MCG), and the LNTA's own, which is the current ratio from
M9 to MCG and the share of MCG's gm that reaches iout. The table gives both
against tt, from a copy of bench/s11.sp that also prints the core's operating
point, on commit 67c0b1b. The Gm column is the s11 bench's own gm_ms
(`signoff sim signoff/notchrx.toml s11 --corner tt,ss_cold,ff_hot` and
`signoff sim crossings/notchrx.toml s11` on 67c0b1b, the first cut's core on
8060096).

| Case | R (kohm) | Gm, first cut's core (mS) | Gm (mS) | Core part | LNTA part |
|---|---|---|---|---|---|
| tt | 7.84 | 27.1 | 27.1 | 0 | 0 |
| ss_cold | 6.95 | 28.1 | 29.3 | +1.1% | -5.4% |
| ff_hot | 8.90 | 23.5 | 23.0 | -0.4% | -3.2% |
| tt, 1.62 V, -40 C | 7.84 | 23.7 | 25.3 | +1.1% | -7.7% |
| tt, 1.98 V, -40 C | 7.84 | 28.3 | 27.7 | +1.4% | +0.7% |
| tt, 1.62 V, 125 C | 7.84 | 26.2 | 26.5 | -0.6% | -1.6% |
| tt, 1.98 V, 125 C | 7.84 | 29.5 | 28.6 | -0.5% | +5.9% |
| ss_cold at 1.98 V | 6.95 | 33.2 | 32.1 | +0.5% | +4.5% |
| ss_cold at 125 C | 6.95 | 29.2 | 29.2 | +0.1% | -4.8% |
| ss_cold at 1.98 V, 125 C | 6.95 | 34.0 | 32.6 | -1.6% | +8.4% |
| ff_hot at 1.62 V, -40 C | 8.90 | 18.1 | 19.8 | +0.5% | -17.4% |
| ff_hot at -40 C | 8.90 | 22.4 | 22.1 | +1.4% | -8.6% |
| ff_hot at 1.62 V | 8.90 | 20.3 | 21.1 | -1.3% | -10.7% |
| ss_cold_rc_low | 8.90 | 17.6 | 19.1 | -0.1% | -20.1% |
| ss_hot_1v62_rc_low | 8.90 | 19.4 | 19.9 | -2.7% | -14.5% |
| ff_hot_rc_high | 6.95 | 35.4 | 34.5 | -0.5% | +13.3% |
| ff_hot_1v62_rc_high | 6.95 | 31.0 | 31.3 | +0.7% | +1.5% |

The core's part stays within -2.7% and +1.4% everywhere (the first cut's
core: -5.8% to +3.4%). The aim of 23 to 32 mS is still missed at eight of
these cases, and the cause is the LNTA's own part. Its largest term is the
common-gate device's headroom. MCG keeps 31 to 49 mV over its Vdsat at ff and
wherever the resistors are low, and then only 0.76 to 0.81 of its gm reaches
iout, while at ss with resistors high it keeps 93 to 160 mV and 0.93 to 0.95
reaches iout. The NMOS cascode's gate, which sets MCG's drain, is an lvt diode
over res_high_po, so it follows both the lvt threshold and the resistor
corner. The second term is the LNTA's mirror from vbn (MR1), whose drain
follows vdd and moves the current ratio by 6% from 1.62 to 1.98 V.

S11 holds at every case above, worst -11.33 dB at ff_hot_rc_high.

## Mismatch

Forty fixed-seed samples of `signoff sim signoff/notchrx.toml s11 --samples 40
--corner tt` give the LNTA's Gm a sigma of 3.18% (25.28 to 29.13 mS) on
67c0b1b, against 9.39% (21.33 to 31.90 mS) with the first cut's core on
8060096. The same samples of the copy that prints the core give the M9
current a sigma of 2.47% and degen 1.53%.

Which devices cause what is shown by the same circuit in a scratch copy, with
the kit's mismatch taken off a group of devices by a large `mult` (the kit
uses `mult` only in the mismatch terms), 40 samples at tt:

| Mismatch only in | M9 current sigma |
|---|---|
| M3 to M7 | 1.41% |
| M19 to M22 | 0.01% |
| M1, M2 | 2.32% |
| M8 | 1.10% |
| every device but the bias (Gm sigma) | 2.04% |

M2 dominates. Its offset moves vbp, which both the core's mirror M1 and the
output mirror M8 follow, so it enters twice, and M2 cannot be longer because
vbp is read by L 1 units. The remaining steps are more area on M2 (four units
per branch gave 1.98% in the scratch runs, but need about half the averaged
resistor, so Cr and the reservoir would double) and the LNTA's own 2.04%, of
which MR6 is the largest share (see the note on gain spread under mismatch).

Six fixed-seed samples of the whole front end at tt and ss_cold (schematic
cells with the extracted array, 41aa786), with clear held until the bias has
settled (next section), give:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| gain_db, tt | 26.49 | 26.16 | 25.04 | 25.78 | 26.40 | 25.73 |
| rejection_db, tt | 30.95 | 30.88 | 30.68 | 30.71 | 30.72 | 30.70 |
| headroom_min_mv, tt | 408.5 | 370.7 | 416.3 | 371.4 | 431.3 | 413.4 |
| gain_db, ss_cold | 26.02 | 25.73 | 24.70 | 25.43 | 25.94 | 25.31 |
| rejection_db, ss_cold | 31.27 | 31.22 | 31.18 | 31.21 | 31.18 | 31.03 |
| headroom_min_mv, ss_cold | 239.4 | 205.4 | 245.6 | 204.4 | 261.9 | 243.1 |

The gain spreads by 1.45 dB at tt and 1.32 dB at ss_cold (3.37 dB at tt in the
CI run of 5ca84eb), every ss_cold sample keeps 2.7 dB over the 22 dB row, and
the held common mode drifts by 4.1 mV at most. The aim of 1 dB at tt is still
missed. The same seed gives the lowest gain at both corners (sample 3), as a
bias offset would.

## Settling in the mismatch deck

bench/mismatch.sp releases clear at 15 ns, and its first beat starts at 190 ns.
With the switched resistor the bias can only start once its clock runs, and it
settles 120 to 160 ns into the run, after clear has opened the LNTA's filter
switch MBF. The filtered vbn behind RVF then charges until about 450 ns, so
the LNTA's current is still rising through the first beat. `signoff sim
signoff/notchrx.toml mismatch --samples 6` on 41aa786 reads 21.25 to 23.69 dB
at tt and 13.03 to 18.61 dB at ss_cold, with the held common mode drifting by
216 to 250 mV over beat 1. The first cut's core gives the same picture in a
copy of the deck that also saves vbn, the filtered vbn and degen (20.19 to
23.60 dB at tt, 249 to 296 mV), so the cause is the deck's timing and not the
core. The runs in the table above use a copy of the deck and of
scripts/frontend.tcl in which clear and the beats come 320 clock periods
(368.7 ns) later.

## Start-up and the reservoir

The scratch transient of the headroom section (on 67c0b1b) starts the core
from power-down with the clock running and en raised by kit inverters. The averaged currents (over one
108.48 MHz period) of the readout load and of a vbp unit settle to 1% within
209, 243 and 190 ns of en at tt, ss_cold and ff_hot, and within 267 ns at the
worst crossing (ss_cold at 125 C), against 437 ns. The crossings run were
ss_cold and ff_hot at both supplies and temperatures, ss_cold_rc_low,
ss_hot_1v62_rc_low, ff_hot_rc_high, ff_hot_1v62_rc_high and ff_cold_1v98.

The reservoir on degen shorts the resistor above 1/(R (Cf + Cr)), where the K
side wins and the core's positive loop can run away. With the reservoir at
twice its drawn size (3.8 pF) the core still settles in 319 to 373 ns at the
three corners, at three times in 661 to 812 ns, and at four times it never
settles. The first cut's core settles in 308 to 370 ns at twice the size.

## Averaged and switched

In the same transients the switched resistor gives the core 5.8%, 3.3% and
6.7% more current than the averaged resistor at tt, ss_cold and ff_hot (7.6,
4.9 and 8.6% with the first cut's core). About 2.6 points of it at tt is the
switched resistor's own mean voltage over mean current, 2.6% under
1/(2 f Cr). We put the rest down to the 16 to 26 mV ripple on degen, which the
K side's exponential turns into a higher mean current. A row that holds the
averaged bias to the switched one within 1% (review N6) would therefore not be
met with the switched resistor as drawn.
