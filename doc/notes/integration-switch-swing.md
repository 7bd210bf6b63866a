# The integration switch over the -28 dBm swing

Each of the eight integration switches (nfet_01v8_lvt, W 5, L 0.15, bulk at
vss) connects iout to one sampling capacitor for one tap, with its gate driven
to the phase high level (vdd) by the clock generator. The architecture budgets
an integration Ron of at most 300 ohm from 0.35 to 0.75 V at ss_cold. Two rows
of the frontend bench hold the switch to it under the -28 dBm beat:
switch_swing_overdrive (at least 343 mV) and switch_swing_ron (at most
300 ohm). Both read a W 5 copy of the switch beside the core, with its gate at
vdd and its source at iout's highest point over the intervals in which a
switch conducts, that is while the highest phase gate is above 0.9 of vdd.
The note on the LNTA and the switches under the -28 dBm swing gives the copy's
table and the first readings.

At ss_cold the copy gives 300 ohm at 0.50 V, 736 ohm at 0.70 V and 2.66 kohm
at 0.80 V, so both rows ask for iout to stay at or below about 0.50 V whenever
a switch conducts. At ff_hot 300 ohm needs iout below about 0.74 V.

## Where iout peaks while a switch conducts

To see this, a copy of the frontend deck in a scratch folder writes the eight
phase gates, the eight top plates, vcm and iout on top of what the bench
writes, and was run with `signoff sim` at ss_cold and ff_hot on b1c48d8 with
the extracted array. Its rows are those of the bench.

At ss_cold the -28 dBm beat has 532 conducting intervals. In the 100 with the
highest iout, iout peaks at the first time point of the interval and falls
from there, while the intervals that peak later reach at most 0.649 V. The
rows' figure therefore comes from the tail of the handover before the
interval. At ff_hot the 50 highest intervals peak at their first point too. A
handover at ss_cold, taken from the run (times in ns):

| Event | Time | iout (V) |
|---|---|---|
| g_a2 falls below its top plate plus threshold (1.35 V), the last switch stops conducting | 815.841 | 0.633 |
| g_a3 passes its top plate plus threshold (1.31 V), the next switch starts | 815.946 | 0.87 |
| iout's peak, where the load cascode ML2 has left saturation | 815.950 | 0.876 |
| g_a3 passes 0.9 of vdd, first point read by the rows (gate at 0.96 of vdd) | 815.969 | 0.870 |
| g_a3 at 0.99 of vdd | 816.009 | 0.795 |
| iout back at its top plate plus I*Ron | 816.15 | 0.64 |

For about 105 ps no switch conducts, and the LNTA's 0.24 mA charges iout's
121 fF alone, which accounts for 0.21 V of the 0.24 V step. The rest comes
while the last switch turns off. The phase edges themselves are fast
(0.8 V in about 30 ps), so the gap comes from the timing between the falling
and the rising edge, not from their slope. Once the next switch turns on, its
source is the top plate at 0.53 V and its overdrive only about 0.23 V even with
its gate fully up. It is in saturation and, by the copy's figures, carries
little more than the LNTA's own current, so it takes about 150 ps to pull iout
back down.

The highest iout over the conducting intervals, when the first part of each
interval is left out, shows how much of the miss comes from that tail (copy
figures for W 5, runs on b1c48d8):

| Left out of each interval | ss_cold iout (V) | Overdrive (mV) | Ron (ohm) | ff_hot iout (V) | Overdrive (mV) | Ron (ohm) |
|---|---|---|---|---|---|---|
| nothing (the rows) | 0.870 | -59 | 7456 | 0.821 | 577 | 333 |
| 20 ps | 0.829 | -16 | 3646 | 0.774 | 627 | 311 |
| 40 ps | 0.786 | 31 | 1942 | 0.771 | 630 | 310 |
| 100 ps | 0.710 | 114 | 792 | 0.771 | 630 | 310 |
| 200 ps | 0.671 | 156 | 598 | 0.771 | 630 | 310 |

Without the tail, iout still reaches 0.65 to 0.67 V at ss_cold: the top plates run
from 0.376 to 0.587 V while integrating (vcm 0.495 V plus the held signal),
and I*Ron comes on top. At ff_hot the highest point, 0.771 V, lies late in an
interval, on the top plate's own peak of 0.715 V. So the rows miss even where
no handover is involved, because the held node alone rises above the 0.50 V
that the copy's 300 ohm needs at ss_cold.

## Attempts

All four runs are `signoff sim` of the frontend at ss_cold and ff_hot with the
extracted array, through the scratch copy of the deck described above (the
bench's own rows and figures), on the commit named in each column.

| Figure | Main, b1c48d8 | 1. Switch W 10, 6a3ac2e | 2. Tracking vcm, 5ff4b07 | 3. Both, 3767834 |
|---|---|---|---|---|
| vcm_v, ss_cold / ff_hot (V) | 0.495 / 0.607 | 0.495 / 0.607 | 0.473 / 0.611 | 0.473 / 0.611 |
| iout_cp_ff, ss_cold / ff_hot | 121.2 / 116.4 | 150.2 / 143.6 | 122.5 / 116.3 | 151.6 / 143.4 |
| gain_db, ss_cold / ff_hot | 25.26 / 24.79 | 25.20 / 24.72 | 25.21 / 24.79 | 25.15 / 24.72 |
| rejection_db, ss_cold / ff_hot (at least 25) | 31.11 / 30.41 | 30.14 / 29.16 | 31.08 / 30.38 | 30.10 / 29.14 |
| compression_db, ss_cold / ff_hot | -0.40 / -0.32 | -0.42 / -0.30 | -0.43 / -0.32 | -0.43 / -0.29 |
| headroom_min_mv, ss_cold / ff_hot | 81.9 / 411.4 | 89.0 / 410.5 | 43.4 / 417.4 | 49.2 / 416.7 |
| cm_drift_max_mv, ss_cold / ff_hot (at most 20) | 18.8 / 4.1 | 11.9 / 4.9 | 17.4 / 4.1 | 11.3 / 4.8 |
| iout_conducting_max_v, ss_cold / ff_hot | 0.870 / 0.821 | 0.802 / 0.761 | 0.837 / 0.825 | 0.768 / 0.765 |
| switch_overdrive_high_mv, ss_cold / ff_hot (at least 343) | -59 / 577 | 14 / 641 | -23 / 573 | 50 / 637 |
| switch_ron_high_ohm, ss_cold / ff_hot (at most 300) | 7456 / 333 | 2695 / 306 | 4012 / 335 | 1453 / 308 |
| mc_margin_min_mv, ss_cold / ff_hot (at least 0) | 18.6 / 93.0 | 88.9 / 112.5 | 12.7 / 95.8 | 77.2 / 115.6 |
| ml2_margin_min_mv, ss_cold / ff_hot (at least 0) | -89.6 / -36.3 | -27.1 / 21.7 | -72.8 / -37.4 | -9.8 / 20.9 |
| mc_id_min_pct, ss_cold / ff_hot (at least 25) | 17.5 / 38.7 | 15.9 / 38.8 | 17.4 / 38.7 | 15.8 / 38.8 |

### 1. Switch at W 10

Each integration switch is twice as wide (xschem/sampler.sch and the pair
devices of layout/sampler.tcl, finger width 10). The layout passes DRC and LVS
(`signoff run signoff/sampler.toml --only drc,lvs` on 6a3ac2e), and the cell
grows from 35742 to 36317 um2 because the switch row is taller. With twice the
saturation current, the switch pulls iout back from a handover faster, and the
conducting level drops by about 45 mV, so the handover starts lower too. The
highest conducting iout falls by 68 mV at ss_cold and 60 mV at ff_hot, and the
lowest rises by 76 mV at ss_cold. The cascodes on iout gain most: ML2 goes from
-36 to +22 mV at ff_hot and MC from 19 to 89 mV at ss_cold. The held common
mode drifts less at ss_cold (11.9 against 18.8 mV), and the readout keeps 7 mV
more.

The cost is iout's capacitance, 27 to 29 fF more, which takes 0.97 dB of
rejection at ss_cold and 1.24 dB at ff_hot (5.41 dB of margin there goes to
4.16 dB). The mismatch run, whose rejection row is also read at ff_hot, was not
made for any attempt. The phase lines carry twice the switch gate load too. At
ff_hot the least gap between phases falls from 20.1 to 19.3 ps, under the 20 ps
of phase_gap_least, and with iout low from 8.1 to 4.6 ps, while at ss_cold it
grows from 92.4 to 98.2 ps (`signoff sim signoff/notchrx.toml phases` at both
corners on 6b9d270 and on 3767834, which has the same W 10 array).

Note that switch_swing_ron reads the W 5 copy at iout, so it does not see the
wider switch's own Ron. Scaled by width, the W 10 switch has about 230 ohm at
0.624 V, its highest iout at ss_cold once a handover's tail has gone. A resize
that is kept needs the switch copies of the frontend, mismatch and phases
decks resized with it.

### 2. vcm that follows the switch's threshold

The vcm divider gets a second top leg, from the enable switch through an lvt
diode of the switch's own size (nfet_01v8_lvt W 5, L 0.15) and a res_high_po
of L 250 to the tap, beside the top resistor, now L 93. The diode's Vgs rises
with the threshold, so the tap moves down where the switch is slow. By an
operating point of the divider alone (kit models, scratch deck) the tap is
10 mV lower than the plain 0.31*vdd at tt, 22 mV lower at ss_cold and 4 mV
higher at ff_hot, and the frontend reads vcm 22 mV lower at ss_cold and 4 mV
higher at ff_hot.

The buffer keeps its phase margin: 68.6 and 69.4 degrees at ss_cold and
ff_hot against 68.4 and 69.0 degrees on main (`signoff sim
signoff/notchrx.toml stability` on 3767834 and 6b9d270).

iout follows vcm, so the overdrive at ss_cold gains 36 mV. But the readout
gate during hold is the held node plus the lift, and both move with vcm, so
the readout's headroom at ss_cold loses twice as much: 38.5 mV of its 81.9 mV.
MC's least margin at ss_cold also drops from 18.6 to 12.7 mV, because iout's
lowest point moves down with vcm.

### 3. Both

Attempt 3 puts the W 10 switches of attempt 1 together with the divider of
attempt 2, and their effects nearly add. At ss_cold iout's highest conducting
point falls by 102 mV to 0.768 V, which gives the copy 50 mV of overdrive and
1453 ohm. With the first 100 ps of each interval left out, iout reaches at most
0.599 V there, 411 ohm on the W 5 copy or about 205 ohm for the W 10 switch
itself. The costs add as well: rejection is 30.10 and 29.14 dB at ss_cold and
ff_hot, and the readout headroom at ss_cold is 49.2 mV, since the wider switch
gives back 6 mV of the 38.5 mV that the lower vcm takes. At ff_hot
switch_swing_ron still misses, at 308 ohm with iout at 0.765 V.

## Result

None of the three attempts is kept. Each of them moves a binding or project
row at its worst corner by far more than a few percent: the wider switch costs
rejection (23% of its margin at ff_hot) and adds to iout's capacitance, which
is already over its budget, and the lower vcm costs nearly half of the readout
headroom at ss_cold. The circuits stay those of b1c48d8.

The best figures are those of attempt 3: switch_swing_overdrive 50 mV at
ss_cold against 343 mV, and switch_swing_ron 1453 ohm at ss_cold and 308 ohm at
ff_hot against 300 ohm (306 ohm at ff_hot in attempt 1). The reason the rows remain out of
reach with these blocks is arithmetic. At ss_cold the copy's 300 ohm needs iout
at or below 0.50 V, while the top plates alone reach 0.59 V with vcm at
0.495 V. Getting under it with vcm would take vcm near 0.38 V, about 115 mV
lower, and at 2 mV per mV of vcm that is 230 mV of a readout headroom of
82 mV. The rest of the miss, 0.2 to
0.25 V, is the handover tail, which is set by the phase gap at ss_cold (about
105 ps between one switch stopping and the next starting) and by the LNTA's
current, and which no switch width removes: the next switch only starts
to conduct when its gate has passed the top plate plus its threshold, and the
rows start reading a few picoseconds later.

What could still move the rows lies outside the switch and vcm: a phase high
level above vdd from the clock generator's switch drivers (a bootstrapped
gate), which raises the overdrive at every iout, or a shorter phase gap at
ss_cold alone, which the note on phase gaps at the ends of the swing has
already tried from the phase path.
