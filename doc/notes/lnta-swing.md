# The LNTA and the switches under the -28 dBm swing

The LNTA's headroom rows (lnta_iout_headroom, lnta_rout) are read at its DC
operating point. At -28 dBm iout moves by 0.2 to 0.37 V either side of vcm, so
the cascodes on iout (MC and ML2) and the integration switch are now also read
through that swing, in the frontend bench's third beat and in a -28 dBm segment
of the mismatch deck.

## How it is read

The decks save MC's and ML2's Vds, Vdsat and MC's drain current in the
transient, and scripts/frontend.tcl reads them from the start of the -28 dBm
tone to the end of the run:

| Figure | Meaning |
|---|---|
| mc_margin_min_mv, ml2_margin_min_mv | Least Vds over Vdsat over the swing |
| mc_margin_low_mv, ml2_margin_low_mv, mc_margin_high_mv, ml2_margin_high_mv | The same at iout's lowest and highest points |
| mc_id_min_ua, mc_id_dc_ua, mc_id_min_pct | MC's least current, its mean over the 100 ns before the tone, and the first as a share of the second |
| switch_overdrive_low_mv, switch_overdrive_high_mv | Vgs less threshold of an integration switch with its gate at vdd and its source at iout's lowest and highest points |
| switch_ron_low_ohm, switch_ron_high_ohm | Its Ron there |

The array's switches are renumbered by extraction, so twelve copies of one
switch (nfet_01v8_lvt 5/0.15) beside the core, with their sources at 0.1 to
1.2 V, give its threshold and Ron from the operating point, and the script
interpolates at iout. At ss_cold the copies give:

| Source (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 |
|---|---|---|---|---|---|---|
| Threshold (V) | 0.755 | 0.766 | 0.777 | 0.787 | 0.796 | 0.804 |
| Overdrive (mV) | 565 | 454 | 343 | 233 | 124 | 16 |
| Ron (ohm) | 212 | 244 | 300 | 412 | 736 | 2658 |

So the architecture's 300 ohm budget needs 343 mV of overdrive at ss_cold. At
ff_hot the same Ron needs about 650 mV (source near 0.75 V), because the hot
device has less mobility, which is why switch_swing_ron is held beside
switch_swing_overdrive.

The mismatch deck's -28 dBm segment is 70 periods of 437.31 MHz (160 ns). The
held I and Q turn at 3.39 MHz, so half a beat (147.5 ns) takes each through a
peak of either sign, and with it iout through its lowest and highest points on
every capacitor. The rest covers the tone's first windows. The segment adds
about 20% to each mismatch run.

## What the waveforms show

At ss_cold on 198eb41 iout ran from 0.198 to 0.829 V around vcm at 0.495 V, but
it stays within about 0.36 to 0.64 V while a switch conducts. The extremes are
reached in the handovers: at ss_cold the phases leave 92 ps between one switch
and the next at vcm plus threshold, and more with iout high, so the LNTA's
0.2 mA charges iout's 120 fF alone and moves it by about 0.16 V before the next
switch takes over. MC leaves saturation at the lowest of these points and ML2
at the highest, and the switch has no overdrive there.

## The load cascode's gate

ML2's gate comes from MRV, an lvt PMOS whose source is vcm, biased by MR7
through RPO. With its body at vdd its threshold rose above vcm at tt and
ss_cold: MR7 had 40 mV across it at tt and MRV carried 2.2 of its 5 uA, and at
ss_cold 6 nA, with ML2's gate at 0.5 mV. ML2 then kept only its own threshold
over iout. MRV's body is now at its source (commit a9f9694):

| Operating point, s11 deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| ML2's gate, before and after (V) | 0.180, 0.430 | 0.001, 0.053 | 0.549, 0.582 |
| ML2 Vds over Vdsat (mV) | 131, 347 | 221, 266 | 151, 180 |
| ML1 Vds over Vdsat (mV) | 457, 256 | 457, 414 | 252, 226 |
| iout_cp_ff | 122.5, 118.7 | 119.6, 118.9 | 131.9, 131.2 |
| rout_kohm | 72.6, 76.3 | 90.0, 90.9 | 29.6, 29.9 |

(`signoff sim signoff/notchrx.toml s11` at each corner on 198eb41 and
daa7a26.) Gm, S11 and the loops' phase margins move by less than 0.05 mS,
0.02 dB and 0.6 degrees. At ss_cold MRV is still near its threshold, so the
gate rises by only 52 mV there.

## MC's current

At ss_cold MC carries 0.245 mA and the -28 dBm peak reaches about 0.27 mA, so
MC's current falls to 30 uA (12%) on every positive peak, and the bias change
that raises Gm at ss_cold will take it lower. Two attempts moved current from
the fold source into MC and the load, keeping the common-gate device's current
and so Gm and Zin:

| MC's current | MC's least current at ss_cold | iout_cp_ff tt, ss_cold, ff_hot | rout_kohm at ff_hot | ML1 at ff_hot (mV) |
|---|---|---|---|---|
| as drawn | 30 uA, 12% | 118.7, 118.9, 131.2 | 29.9 | 226 |
| 1.2 times (MR8 W 12, MR1 W 28.8, MR5 W 6.25, RR5 L 7.2, RBS L 8.33) | 69 uA, 22% | 120.8, 120.9, 135.2 | 23.3 | 116 |
| 1.4 times | | 122.8, 122.5, 139.4 | 16.2 | 17 |

More current in MC lowers its intrinsic gain, so more of the fold node's
capacitance reaches iout and Rout falls. 1.2 times grew iout by 3.4 fF at
ff_hot, where it is already over its 80 fF budget, and 1.4 times broke
lnta_rout, so MC keeps its current (commit daa7a26). The figures of the first
two rows are from the s11 deck and the frontend at ss_cold on a9f9694 and
daa7a26, those of the third from the s11 deck by hand.

## Results

`signoff sim signoff/notchrx.toml frontend` at each corner on daa7a26:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| iout_min_v, iout_max_v | 0.297, 0.880 | 0.197, 0.837 | 0.395, 0.889 |
| mc_margin_min_mv (row lnta_swing_mc, at least 0) | **-23.1** | **-17.4** | **-77.6** |
| ml2_margin_min_mv (row lnta_swing_ml2, at least 0) | 27.2 | **-64.3** | **-88.1** |
| mc_id_min_pct (row lnta_swing_mc_current, at least 25) | 29.9 | **12.1** | 51.1 |
| mc_id_min_ua, mc_id_dc_ua | 116, 387 | 30, 245 | 315, 615 |
| switch_overdrive_high_mv (row switch_swing_overdrive, at least 343) | **209** | **-23** | 505 |
| switch_ron_high_ohm (row switch_swing_ron, at most 300) | **613** | **4010** | **373** |
| switch_overdrive_low_mv, switch_ron_low_ohm | 844, 202 | 681, 190 | 1035, 221 |
| compression_db | -0.34 | -0.52 | -0.44 |

On 198eb41, before the load cascode's reference changed, ml2_margin_min_mv was
-157, -99 and -113 mV and MC's figures were within 1.2 mV and 0.2% of these.
The switch's overdrive at iout's highest point was 8 to 24 mV higher there,
because ML2 leaving saturation clipped iout's highest steps.

Only ML2 at tt and MC's current at tt and ff_hot meet their rows.

`signoff sim signoff/notchrx.toml mismatch --corner tt --samples 6` on 00cce9d
(the circuit of daa7a26) spreads them widely, since every LNTA current follows
the bias core's offset (doc/notes/mismatch-gain-spread.md):

| Figure | Six samples at tt |
|---|---|
| mc_margin_min_mv (row mismatch_swing_mc) | -42.1 to 55.3, three under 0 |
| ml2_margin_min_mv (row mismatch_swing_ml2) | -23.1 to 66.4, two under 0 |
| mc_id_min_pct (row mismatch_swing_mc_current) | 17.6 to 35.4, two under 25 |
| switch_ron_high_ohm | 500 to 820 |
| power_mw | 7.32 to 9.72 |
| gain_db, rejection_db | 24.49 to 27.59, 30.81 to 31.06 |

Each sample took 385 to 422 CPU seconds with the -28 dBm segment. The handover steps dominate iout's extremes,
and the phase gaps that make them are needed (doc/notes/phase-gap-swing.md),
so the stacks would need about 0.1 V more room on either side. What is left for the next attempt: a
smaller gap at ss_cold alone, which the clock generator's cells did not give,
or a lower LNTA current at ff_hot from the bias change, which shrinks the
swing there.

## Room for ML2 and current for MC

With the swing read only while a switch conducts, b1c48d8 still missed
lnta_swing_ml2 at ss_cold (-89.6 mV) and lnta_swing_mc_current there (17.5%).
The NMOS cascode gate changed at the same time for the Gm at ff
(doc/notes/lnta-gm-ff.md), which moves MC's room as well.

ML2's source nl sits at vbpo plus ML2's Vsg. At ss_cold MRV (8/0.35) could not
carry its current below vcm, so vbpo rested at 53 mV. At ff_hot MRV was in
triode instead: RPO lifted its gate past its threshold, and vbpo can never
rise above MRV's source, so vbpo sat 30 mV under vcm and ML2 kept only about
its own threshold over iout. A wider ML2 does not help there, since its Vsg
and its Vdsat fall together (W 40 and 46 gave 190 and 187 mV of DC margin at
ff_hot against 193 mV, with 2.4 and 4.8 fF more on iout). The load cascode's
reference is now:

| Device | Was | Now | Why |
|---|---|---|---|
| MRV | 8/0.35 | 40/0.35, 5 fingers | conducts at ss_cold, so vbpo follows vcm there too |
| RPO | L 64 | L 40 | the lift that the wider MRV no longer needs at tt |
| MRL, RRL | none | pfet 2.5/0.5 from vbplb over L 9, 11 uA | feed MRV's source nvs |
| RVS | none | L 10 from nvs to vcm | nvs sits about 0.1 V over vcm, so vbpo can reach vcm at ff_hot |

MRL's current less MRV's flows into vcm, about what RBV of the cascode gate
draws from it. MC's current was raised by moving current from the fold
source to the cascode and load, so that MCG's current, Gm and Zin stay:

| Device | Was | Now |
|---|---|---|
| MR8 (load and cascode, 22.4 units) | W 10 | W 11.2 |
| MR1 (fold source, 97.6 units) | W 30 | W 29.3 |
| MR5, RR5 (cascode gate current, up with MC's) | W 5, L 9 | W 5.6, L 8.04 |

`signoff sim signoff/notchrx.toml frontend` (schematic LNTA, extracted array)
at ss_cold on b1c48d8 and 7a59621, and at ff_hot on deb1f42 (the new cascode
gate alone) and 7a59621:

| Figure | ss_cold before, after | ff_hot before, after |
|---|---|---|
| mc_margin_min_mv (lnta_swing_mc) | 18.6, 7.4 | 48.0, 41.5 |
| ml2_margin_min_mv (lnta_swing_ml2) | **-89.6**, 14.0 | **-44.7**, 29.7 |
| mc_id_min_pct (lnta_swing_mc_current) | **17.5**, **23.6** | 36.4, 41.9 |
| iout_min_v, iout_max_v | 0.205, 0.876 to 0.209, 0.906 | 0.386, 0.849 to 0.385, 0.857 |
| gain_db, rejection_db | 25.26, 31.11 to 25.54, 31.17 | 25.76, 30.36 to 25.92, 30.37 |
| compression_db | -0.40, -0.33 | -0.31, -0.27 |
| cm_drift_max_mv (held_cm_drift, at most 20) | 18.78, 19.97 | 4.73, 4.66 |
| power_mw | 5.81, 5.86 | 10.70, 10.73 |

Both ML2 rows are met. MC's current reaches 23.6% at ss_cold and still misses
its row. The next step, MR8 at W 12 (24 units, with MR1 W 28.8, MR5 W 6 and
RR5 L 7.5), leaves MC 8 mV less DC room at ss_cold, where lnta_swing_mc keeps
only 7.4 mV, and brings lnta_rout_crossings back under its row (19.3 kohm,
the s11 deck by hand on 7a59621's netlist), so it was not taken. The held
common mode at ss_cold now drifts by 19.97 mV against 20 mV, which the next
change must watch.

The load side pays at hot and 1.62 V: ML1 falls into triode at ss and tt with
125 C (-193 and -55 mV over Vdsat, -52 and 81 mV before), and Rout at ss,
1.98 V, 125 C falls from 35.7 to 19.4 kohm. No row is read there, but the
crossings frontend will show it first.

`signoff sim signoff/notchrx.toml stability startup` at the three corners on
7a59621, with their supply and temperature sweeps, meets both: the least phase
margin is 69.6 degrees at ss_cold (67.7 degrees at ss, 1.62 V, 125 C) and the
longest start-up 0.266 us (0.285 us at ss, 1.62 V, 125 C). The mismatch run
was not made on this change.
