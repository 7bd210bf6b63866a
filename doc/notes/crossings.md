# Crossings

The three sign-off corners tie the passives to the transistors: ss_cold is
slow, cold and low supply with resistors and capacitors high, and ff_hot is
fast, hot and high supply with them low. The specification's ranges allow the
other combinations too, and some of them are worse for a block than either
corner. `make crossings` runs each block's shortest testbench once at seven of
these crossings: slow and hot at 1.62 V, fast and hot at 1.62 V, fast and cold
at 1.98 V, and the two swaps of the passives (slow with them low, fast with
them high), each at its sign-off corner's supply and temperature and again at
1.62 V and 125 C. It is run by hand and never in CI.

## Corners

The corners are defined in crossings/corners.toml. crossings/notchrx.toml and
crossings/sampler.toml include the sign-off configurations and add these
corners, so every bench, cell and row is exactly the one that CI runs. Both
files stay out of signoff/ because CI runs every configuration there.

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_1v62 | ss | 1.62 | 125 | high |
| ff_hot_1v62 | ff | 1.62 | 125 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ss_hot_1v62_rc_low | ss | 1.62 | 125 | low |
| ff_hot_rc_high | ff | 1.98 | 125 | high |
| ff_hot_1v62_rc_high | ff | 1.62 | 125 | high |

The first three differ from a sign-off corner only in supply or temperature.
They equal `--corner ss_cold --at temp=125`, `--corner ff_hot --at vdd=1.62`
and `--corner ff_hot --at temp=-40`, and a run of the s11 bench both ways gave
the same figures to the last digit. The last four swap the passives, which
only a corner of its own can do.

## Testbenches

| Block | Testbench | Configuration |
|---|---|---|
| Bias | startup | crossings/notchrx.toml |
| LNTA | s11 (also Gm, Rout, iout capacitance, device margins) | crossings/notchrx.toml |
| LNTA common-mode loop, vcm buffer | stability | crossings/notchrx.toml |
| Clock generator | phases | crossings/notchrx.toml |
| Power-down | pdcurrent | crossings/notchrx.toml |
| Sampler array | array | crossings/sampler.toml |
| Whole front end | frontend | crossings/notchrx.toml |

`make crossings` runs them in this order with three ngspice runs at a time
and leaves each bench's decks, logs and table under build/crossings/BENCH, with
the commit in build/crossings/BENCH.log. A single bench or corner can be run
alone, for example:

    make crossings CROSSING_BENCHES=s11 CROSSING_CORNERS=ff_hot_1v62

The frontend takes 13 to 30 CPU minutes a corner, the array and pdcurrent
benches 3 to 16, the phases bench about 2, and the others seconds.

## Results on the switched-capacitor bias

The LNTA, common-mode loop and whole front end were run on commit 2318354
(the circuit of d1c4573, the LNTA with its cascode gate from vcm). The start-up
and power-down benches ran on 541e6e9 and d1dfc24, and the phases and array
benches on 33ff13c. The bias, clock generator and array are the same on
2318354, and the LNTA is in none of those decks except pdcurrent, which holds
the whole macro in power-down; the CI run of e4a6144 reads that one on the
changed LNTA at the three corners (0.48 to 1.56 uA). The bias's power-down figures were read by a fourth bias in the
start-up bench of those commits, which has since moved to bench/bias_off.sp
with the same circuit and a shorter run. Every figure is
on the schematic except the sampler, which the frontend, phases and array
benches take extracted from its layout. The runs are `make crossings` with the
benches named, and the rows are judged by `signoff sim` as in CI.

### Bias start-up and power-down

| Corner | startup_us (at most 1) | bias_ua | bias_off_na (at most 1000) | pd_current (uA, at most 10) |
|---|---|---|---|---|
| ss_hot_1v62 | 0.285 | 139.2 | 102.9 | 0.56 |
| ff_hot_1v62 | 0.235 | 110.6 | 132.9 | 1.07 |
| ff_cold_1v98 | 0.193 | 89.5 | 21.1 | 0.69 |
| ss_cold_rc_low | 0.267 | 79.8 | 4.5 | 0.48 |
| ss_hot_1v62_rc_low | 0.281 | 110.6 | 96.8 | 0.57 |
| ff_hot_rc_high | 0.227 | 150.1 | 305.2 | 1.55 |
| ff_hot_1v62_rc_high | 0.239 | 138.8 | 135.1 | 1.06 |

The bias starts within 0.194 to 0.285 us over all 28 runs (the seven
crossings and the start-up crossing row's supply and temperature sweeps at
each). Its current no longer follows the resistors: ss at 1.62 V and 125 C
carries 139.2 uA with the passives high and 110.6 uA with them low, against
61.9 and 92.3 uA with the poly-resistor core. What moves it now is Cr, which
is high with the passives high. The power-down current of the whole macro is
0.48 to 1.55 uA.

### Sampler array and clock generator

| Corner | array rejection_db (at least 25) | array gain_db | gap_min_ps (at least 20) | gap_low_ps (aim 20) | gap_high_ps |
|---|---|---|---|---|---|
| ss_hot_1v62 | 32.94 | 24.85 | 80.1 | 56.9 | 128.5 |
| ff_hot_1v62 | 32.44 | 26.56 | 51.0 | 32.5 | 83.2 |
| ff_cold_1v98 | 32.33 | 26.65 | 20.9 | **10.5** | 38.2 |
| ss_cold_rc_low | 32.23 | 26.56 | 92.4 | 68.9 | 472.4 |
| ss_hot_1v62_rc_low | 32.15 | 26.56 | 80.1 | 56.9 | 128.5 |
| ff_hot_rc_high | 33.10 | 24.75 | 20.1 | **8.1** | 37.3 |
| ff_hot_1v62_rc_high | 33.20 | 24.75 | 51.1 | 32.5 | 83.2 |

No crossing overlaps two phases, and the least gap at vcm plus threshold,
20.1 ps, is the ff_hot figure. With the switch's source at iout's lowest point
the gap falls to 8.1 and 10.5 ps at the fast corners with 1.98 V, the two
crossings of the rows phase_gap_swing and phase_gap_swing_fast_cold, which
stand in signoff/pending (doc/notes/phase-gap-swing.md).

### LNTA

S11 is the specification's row; Gm, Rout and the margin on iout are the
project's rows lnta_gm (at least 23 mS), lnta_rout (at least 20 kohm) and
lnta_iout_headroom (at least 100 mV).

| Corner | S11 (dB, at most -10) | Zin (ohm) | gm_ms | rout_kohm | MC over Vdsat (mV) | ML1 over Vdsat (mV) | iout (fF) |
|---|---|---|---|---|---|---|---|
| ss_hot_1v62 | -14.46 | 34.7 - j4.6 | 28.2 | **9.3** | **34** | **-193** | 173 |
| ff_hot_1v62 | -19.01 | 42.6 - j7.0 | **22.3** | 20.2 | 136 | 111 | 127 |
| ff_cold_1v98 | -16.05 | 36.8 - j3.4 | 26.5 | 213 | 345 | 549 | 107 |
| ss_cold_rc_low | -19.67 | 43.6 - j7.1 | **21.3** | 80.1 | 280 | 352 | 119 |
| ss_hot_1v62_rc_low | -18.95 | 46.5 - j10.1 | **19.8** | **17.9** | 144 | 15 | 132 |
| ff_hot_rc_high | -11.31 | 28.7 - j2.2 | **34.7** | 22.9 | **62** | 69 | 146 |
| ff_hot_1v62_rc_high | -13.03 | 32.1 - j3.6 | 31.1 | **8.1** | **18** | **-100** | 185 |

S11 holds at every crossing and every sweep of supply and temperature, worst
-11.04 dB at ff, 1.98 V, -40 C with the passives high. Gm now follows Cr and
the devices' temperature, not the resistors: the passives-high crossings carry
the most current and the passives-low ones the least. So the LNTA's rows miss
at both ends. With the passives high and 1.62 V at 125 C the stacks run out of
room (MC 18 and 34 mV, ML1 in triode, Rout 8.1 and 9.3 kohm), and with them low
at ss and 125 C Gm falls to 19.8 mS. ss, 1.62 V, 125 C with the passives high
is ss_cold at 125 C, a combination that CI reaches, and the rows
lnta_rout_crossings and lnta_iout_headroom_crossings now run there and stand in
signoff/pending. The others swap the passives against the process and run
only here.

### Common-mode loop and vcm buffer

| Corner | vcm buffer (deg) | LNTA loop (deg) | LNTA loop, running sampler (deg) | Least (deg, at least 60) |
|---|---|---|---|---|
| ss_hot_1v62 | 67.7 | 79.2 | 79.1 | 67.7 |
| ff_hot_1v62 | 71.5 | 84.4 | 82.5 | 71.5 |
| ff_cold_1v98 | 69.2 | 86.8 | 81.8 | 69.2 |
| ss_cold_rc_low | 68.4 | 84.4 | 82.6 | 68.4 |
| ss_hot_1v62_rc_low | 68.2 | 81.9 | 81.7 | 68.2 |
| ff_hot_rc_high | 71.5 | 82.9 | 78.1 | 71.5 |
| ff_hot_1v62_rc_high | 71.0 | 81.2 | 79.4 | 71.0 |

Both loops keep at least 7.7 degrees over the row at every crossing and sweep.

### Whole front end

| Corner | gain_db (at least 22) | rejection_db (at least 25) | compression (dB, -1 to 1) | readout headroom (mV, at least 0) | held cm drift (mV, at most 20) | MC under the swing (mV) | ML2 under the swing (mV) |
|---|---|---|---|---|---|---|---|
| ss_hot_1v62 | 24.11 | 29.94 | **-0.98** | 65.2 | 14.2 | -120.1 | 14.0 |
| ff_hot_1v62 | 24.39 | 29.90 | -0.52 | 190.2 | 10.2 | -19.9 | -100.4 |
| ff_cold_1v98 | 26.41 | 30.40 | -0.38 | 418.8 | 12.4 | 206.9 | 182.4 |
| ss_cold_rc_low | 24.39 | 30.28 | -0.48 | 93.1 | 16.6 | 72.9 | 12.6 |
| ss_hot_1v62_rc_low | 23.31 | 30.04 | -0.70 | 89.1 | 14.8 | -37.2 | -33.5 |
| ff_hot_rc_high | 26.49 | 30.39 | -0.40 | 386.5 | 3.8 | -79.5 | 71.1 |
| ff_hot_1v62_rc_high | 24.75 | 29.36 | -0.69 | 170.5 | 9.3 | -112.7 | -55.1 |

Every specification row of the frontend bench holds at all seven crossings:
gain 23.31 dB at least (ss_hot_1v62_rc_low), rejection 29.36 dB at least,
power 13.42 mW at most (ff_hot_rc_high) and the readout's headroom 65.2 mV at
least (ss_hot_1v62). Compression at ss, 1.62 V, 125 C with the passives low,
-1.42 dB with the poly-resistor bias, is now -0.70 dB, so that crossing no
longer misses. The least compression margin is at ss_hot_1v62, -0.98 dB
against -1 dB: this is ss_cold at 125 C, which the compression row in CI does
not run, and it comes with the LNTA's stacks short of room there (MC 120 mV
under saturation at the swing's peak). The swing rows miss at most crossings,
as they do at ss_cold (doc/notes/lnta-swing.md and
integration-switch-swing.md).

## Results on the poly-resistor bias

The record that counts was run on commit bf6591c, which holds the LNTA's second
cut and the benches' settled reads. Every figure below is on the schematic
except the sampler, which the frontend and array benches take extracted from
its layout. Rows are judged by `signoff sim` against the specification's limits
and the project's own rows. Figures of the LNTA that no row holds are compared
with the targets of the design review (Gm at least 23 mS, Rout at least
20 kohm, at least 100 mV over Vdsat on every device of the signal path).

### Bias start-up

`make crossings CROSSING_BENCHES="startup s11 stability"` on bf6591c. The
bias is unchanged since the first cut, and commit 065cc50 gave the same
figures.

| Corner | startup_us (at most 1) | Bias current (uA) |
|---|---|---|
| ss_hot_1v62 | 0.129 | 61.6 |
| ff_hot_1v62 | 0.100 | 90.3 |
| ff_cold_1v98 | 0.075 | 68.4 |
| ss_cold_rc_low | 0.112 | 63.1 |
| ss_hot_1v62_rc_low | 0.116 | 92.3 |
| ff_hot_rc_high | 0.095 | 62.2 |
| ff_hot_1v62_rc_high | 0.111 | 61.9 |

The bias starts at every crossing. Note the current: the constant-gm core
holds gm times R, so the same process carries about 45% more current with
resistors low than with them high (90.3 against 61.9 uA at ff, 1.62 V, 125 C).
Every LNTA current follows it.

### LNTA

The same run. S11 is the binding row, the rest are the review's targets.

| Corner | S11 (dB, at most -10) | Zin (ohm) | gm_ms | rout_kohm | Least margin on iout (mV) | Least margin below (mV) | iout (fF) | CG current (mA) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_1v62 | -17.14 | 39.0 - j5.4 | 24.4 | 23.5 | 83 (MC) | 92 (MCG) | 152 | 2.29 |
| ff_hot_1v62 | -13.65 | 33.4 - j4.5 | 29.6 | **10.8** | **-38 (ML2)** | 77 (MCG) | 173 | 3.26 |
| ff_cold_1v98 | -10.45 | 27.0 - j2.2 | 36.5 | 107 | 311 (MC) | 94 (MCG) | 114 | 2.51 |
| ss_cold_rc_low | -13.22 | 32.5 - j3.9 | 29.7 | 83.6 | 231 (MC) | 67 (MCG) | 126 | 2.07 |
| ss_hot_1v62_rc_low | -14.37 | 34.9 - j5.6 | 28.2 | **12.1** | **49 (MC)** | 70 (MCG) | 178 | 3.20 |
| ff_hot_rc_high | -14.53 | 34.5 - j3.4 | 28.2 | 33.2 | 166 (MC) | 122 (MCG) | 124 | 2.57 |
| ff_hot_1v62_rc_high | -16.80 | 38.3 - j4.8 | 25.2 | 20.5 | 71 (ML2) | 95 (MCG) | 143 | 2.30 |

S11 is met everywhere, with 0.45 dB to spare at ff_cold_1v98, where the
highest Gm pulls Zin down to 27 ohm. Gm is above 23 mS everywhere. The output
resistance and the headroom miss the review's targets at the two hot,
low-supply corners with resistors low (see below), and iout carries 114 to
178 fF against the 80 fF budget at every crossing.

### Common-mode loop and vcm buffer

The same run. The bench now also reads the LNTA loop with the running
sampler.

| Corner | vcm buffer (deg) | LNTA loop (deg) | LNTA loop, running sampler (deg) | Least (deg, at least 60) |
|---|---|---|---|---|
| ss_hot_1v62 | 78.7 | 81.7 | 81.8 | 78.7 |
| ff_hot_1v62 | 80.7 | 81.7 | 79.2 | 79.2 |
| ff_cold_1v98 | 77.7 | 84.0 | 75.7 | 75.7 |
| ss_cold_rc_low | 76.9 | 81.4 | 78.5 | 76.9 |
| ss_hot_1v62_rc_low | 77.4 | 79.5 | 79.4 | 77.4 |
| ff_hot_rc_high | 80.1 | 84.1 | 80.7 | 80.1 |
| ff_hot_1v62_rc_high | 81.7 | 83.7 | 81.8 | 81.7 |

Both loops keep more than 15 degrees over the row at every crossing.

### Sampler array and clock generator

`signoff sim crossings/sampler.toml array` on commit 065cc50, the extracted
array driven by the clock generator and by the bench's model of the LNTA. The
array, the clock generator and the deck's circuit are the same on bf6591c
(only a CPU-time line and the beat table's home in the script changed), so
these figures stand for it.

| Corner | rejection_db (at least 25) | gain_db | iout, sampler's share (fF) |
|---|---|---|---|
| ss_hot_1v62 | 33.15 | 24.89 | 32.3 |
| ff_hot_1v62 | 32.36 | 26.57 | 29.3 |
| ff_cold_1v98 | 32.39 | 26.67 | 28.7 |
| ss_cold_rc_low | 32.57 | 26.54 | 31.9 |
| ss_hot_1v62_rc_low | 32.41 | 26.56 | 32.3 |
| ff_hot_rc_high | 33.37 | 24.76 | 28.9 |
| ff_hot_1v62_rc_high | 33.13 | 24.76 | 29.3 |

The array keeps more than 7 dB over its row everywhere. Its gain follows the
capacitors alone (about 1.8 dB between low and high), as the model LNTA's Gm
does not move with the corner.

The clock generator's phases bench, `signoff sim crossings/notchrx.toml
phases` on bf6591c, with the extracted array as its load:

| Corner | gap_min_ps (at least 0) | gap_max_ps | width_min_ps | width_max_ps | threshold_v |
|---|---|---|---|---|---|
| ss_hot_1v62 | 80.1 | 86.7 | 489.8 | 493.9 | 1.126 |
| ff_hot_1v62 | 51.0 | 54.8 | 521.6 | 523.8 | 1.058 |
| ff_cold_1v98 | 20.9 | 23.0 | 553.6 | 554.5 | 1.320 |
| ss_cold_rc_low | 92.4 | 99.6 | 477.4 | 482.2 | 1.277 |
| ss_hot_1v62_rc_low | 80.1 | 86.7 | 489.8 | 493.9 | 1.126 |
| ff_hot_rc_high | 20.1 | 22.6 | 553.6 | 555.2 | 1.179 |
| ff_hot_1v62_rc_high | 51.1 | 54.8 | 521.7 | 523.8 | 1.058 |

No crossing overlaps two phases. The least gap, 20.1 ps, is the same as at
ff_hot, and it sits at 1.98 V, where the edges are fastest. Slow and hot at
1.62 V widens the gaps to 80 ps and narrows each conducting interval to 490 ps
of the 576.1 ps tap.

### Power-down

pdcurrent ran at all seven crossings on 065cc50 (see below, 0.48 to 1.53 uA)
and again at ff_hot_rc_high, its worst, on 68160b8: 1.53 uA against 10 uA.
The other six were not run again on the current LNTA.

## LNTA headroom at 1.62 V, 125 C with resistors low

At ff_hot_1v62 the load cascode ML2 is in triode and at ss_hot_1v62_rc_low
the NMOS cascode MC keeps only 49 mV. Both cost output resistance (10.8 and
12.1 kohm, against 20 kohm and more at the other crossings) and add
capacitance on iout. Operating points from the s11 deck of bf6591c, run
outside signoff with each device's Vds and Vdsat printed (ngspice by hand),
show where the volts go:

| Corner | CG current (mA) | vdd - sl, RL (V) | ML1 Vsd / Vdsat (V) | ML2 Vsd / Vdsat (V) | iout (V) | MC Vds / Vdsat (V) | MCG Vds / Vdsat (V) |
|---|---|---|---|---|---|---|---|
| ff_hot | 3.73 | 0.28 | 0.53 / 0.32 | 0.54 / 0.43 | 0.61 | 0.28 / 0.16 | 0.28 / 0.17 |
| ff_hot_1v62 | 3.26 | 0.24 | 0.47 / 0.30 | 0.39 / 0.43 | 0.50 | 0.21 / 0.15 | 0.24 / 0.17 |
| ff_hot_1v62_rc_high | 2.30 | 0.23 | 0.45 / 0.26 | 0.43 / 0.36 | 0.50 | 0.23 / 0.13 | 0.24 / 0.15 |
| ss_hot_1v62_rc_low | 3.20 | 0.24 | 0.41 / 0.31 | 0.46 / 0.39 | 0.50 | 0.21 / 0.16 | 0.24 / 0.17 |
| ss_hot_1v62 | 2.29 | 0.23 | 0.41 / 0.26 | 0.47 / 0.33 | 0.50 | 0.22 / 0.14 | 0.24 / 0.15 |

Two things meet here. The common-mode loop holds iout at vcm, which is
0.31 vdd, so the PMOS stack has 0.69 vdd (1.12 V at 1.62 V) and the NMOS stack
0.31 vdd less the pin's 40 mV. The cascode reference MR4 and RPC hold ML1's
drain 0.72 to 0.82 V under vdd, so from 1.98 to 1.62 V ML2 loses 150 mV of
the 250 mV that the stack loses. At the same time, the constant-gm bias carries 40% more current with
resistors low, and a hot lvt PMOS at 11 uA per um has 0.43 V of Vdsat. At
1.62 V the drop on RL and the Vdsats of ML1 and ML2 take 0.97 V of 1.12 V,
which leaves ML1 and ML2 about 130 mV of margin between them, where 200 mV are
needed for 100 mV each. The NMOS stack is short in the same way. At
ss_hot_1v62_rc_low MC and MCG have 0.45 V between iout and the pin, their
Vdsats take 0.33 V, and 119 mV of margin is left for both.

We do not mend the LNTA here. The fix proposed for its owner, in order of
effect:

- Take the LNTA's current reference from a bias that does not scale with the
  poly resistors as 1/R, or cap it, since 29.6 mS at ff_hot_1v62 and 36.5 mS at
  ff_cold_1v98 are far above the 23 mS that is needed, and the extra current
  also pulls Zin down to 27 ohm (S11 of -10.45 dB at ff_cold_1v98). At the
  res-high current (2.3 mA) both stacks keep 71 mV or more at 1.62 V and
  125 C.
- Reference ML2's gate to iout (vcm plus ML2's Vsg plus a margin) rather than
  to vdd, so that ML1 and ML2 share the supply's loss. ML1 keeps 167 mV at
  ff_hot_1v62 and can give up about 60 mV.
- Lower ML2's and MC's current density. Twice the width cuts ML2's Vdsat from
  0.43 to about 0.31 V but adds about 20 fF to iout, which already carries
  173 fF at this corner.

## The LNTA's load cascode from vcm

Commit 2a7fb7c takes ML2's gate from vcm and gives ML1 its own reference with
0.1 V of degeneration (doc/notes/lnta-headroom-1v62.md). `make crossings
CROSSING_BENCHES=s11 CROSSING_JOBS=2` on 0ff8e6d, which holds the same
schematic:

| Corner | S11 (dB) | Zin (ohm) | gm_ms | rout_kohm | MC (mV) | ML2 (mV) | ML1 (mV) | MCG (mV) | iout (fF) | CG current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_1v62 | -17.12 | 39.0 - j5.5 | 24.5 | 28.0 | 84 | 113 | 228 | 91 | 148 | 2.30 |
| ff_hot_1v62 | -13.70 | 33.4 - j4.6 | 29.6 | **13.3** | **60** | 109 | 87 | 76 | 155 | 3.26 |
| ff_cold_1v98 | -10.42 | 26.9 - j2.1 | 36.6 | 324 | 312 | 156 | 627 | 92 | 114 | 2.52 |
| ss_cold_rc_low | -13.19 | 32.4 - j3.9 | 29.9 | 169 | 233 | 229 | 374 | 65 | 124 | 2.09 |
| ss_hot_1v62_rc_low | -14.46 | 35.1 - j5.8 | 28.2 | **13.4** | **51** | 95 | 116 | 65 | 170 | 3.23 |
| ff_hot_rc_high | -14.53 | 34.5 - j3.4 | 28.2 | 41.9 | 166 | 152 | 385 | 121 | 121 | 2.57 |
| ff_hot_1v62_rc_high | -16.81 | 38.3 - j4.8 | 25.2 | 25.4 | 95 | 114 | 208 | 95 | 136 | 2.30 |

Against the LNTA section above, ML2 now keeps 95 mV or more at every
crossing, where it was 38 mV into triode at ff_hot_1v62, and the output
resistance rises at each of them (10.8 to 13.3 kohm at ff_hot_1v62, 20.5 to
25.4 kohm at ff_hot_1v62_rc_high). iout with the array falls from 173 to
155 fF at ff_hot_1v62. The NMOS stack is unchanged, so MC still keeps only 60
and 51 mV at the two hot, low-supply corners with resistors low, and
lnta_rout and lnta_iout_headroom stay missed there. S11 and Gm are within
0.1 dB and 0.2 mS of the figures above. signoff sim ended with a non-zero
status for the missed rows, which fails the make target, and all 42 runs
gave their figures.

The other short benches ran on 2a7fb7c at the sign-off corners with their
supply and temperature sweeps (`signoff sim signoff/notchrx.toml BENCH`, run
folder lnta2). The noise figure is 7.82, 8.17 and 7.95 dB at tt, ss_cold and
ff_hot (7.83, 8.18 and 7.96 dB on a1ea7f2). The least phase margin is 68.8,
67.3 and 69.6 deg (67.9 deg at tt on a1ea7f2), and start-up takes 0.150,
0.181 and 0.132 us. The power-down current at ff_hot is 1.54 uA, and
pdcurrent was not run at the other corners. The wake-up deck of bias, vcm buffer, LNTA and a switched
583 ohm (ngspice by hand) shows iout and vg settled at clear's fall
at all three corners, moving by less than 0.5 mV over the last 100 ns, and
within 1 mV of their values on a1ea7f2. vcm is the same on both commits, and
at ss_cold it still falls 31 mV over the last 100 ns before clear falls.

The frontend on 2a7fb7c (`signoff sim signoff/notchrx.toml frontend`), with
the figures of the main branch from the CI run of 5ca84eb in parentheses:

| Corner | conv_gain (dB) | rejection (dB) | compression (dB) | headroom_min_mv | cm_drift_max_mv |
|---|---|---|---|---|---|
| ff_hot | 28.18 (28.10) | 29.74 (29.39) | -0.45 (-0.45) | 331 (331) | 8.3 (8.4) |
| ss_cold | 23.82 (23.72) | 31.13 (31.02) | -0.52 (-0.53) | 84 (80) | **33.6** (48.0) |

## Short benches on 68160b8

Commit 68160b8 brings the LNTA's new clear switches, the start-up bench's new
loads on vbp and the LNTA's own rows (lnta_gm at least 23 mS, lnta_rout at
least 20 kohm, lnta_iout_headroom at least 100 mV). The short benches were run
on it again (`make crossings CROSSING_BENCHES="startup s11 stability"`); the
frontend, array and phases were not.

| Row | Worst crossing | Figure | Crossings outside the row |
|---|---|---|---|
| s11 | ff_cold_1v98 | -10.45 dB | none |
| lnta_gm | ss_hot_1v62 | 24.41 mS | none |
| lnta_rout | ff_hot_1v62 | **10.77 kohm** | ff_hot_1v62, ss_hot_1v62_rc_low (12.15) |
| lnta_iout_headroom | ff_hot_1v62 | **-38.3 mV** | ff_hot_1v62, ss_hot_1v62_rc_low (49.2), ff_hot_1v62_rc_high (71.1), ss_hot_1v62 (83.1) |
| stability | ff_cold_1v98 | 75.7 deg | none |
| startup | ff_cold_1v98 | 0.994 us | none |

The LNTA's figures are those of bf6591c within 3 fF of iout capacitance, so
the cause above stands. Start-up is new: with the bench's larger PMOS load on
vbp (the vcm buffer's source at W 96), the vbp unit at ff, 1.98 V, -40 C
settles to 1% only 0.994 us after enable, against 0.15 to 0.20 us at the
other crossings and 0.075 us on bf6591c. It meets the row by 6 ns. We did not
find its cause in the time left. It needs a look at vbp's settling at that
corner, and the row at ff_hot with temp -40 proposed below would hold it in CI.

CI of commit 5ca84eb gave the same 0.994 us there (row startup_crossings).
It is not a start-up time. In that run the vbp unit's current alternates
between 11.21 and 11.34 uA from one time point to the next, a 1.2% ringing of
the trapezoidal integration that never dies, so the last 1% crossing sits at
the end of the run. The same deck run with gear integration settles at
11.28 uA and reads 0.117 us. The start-up bench now integrates with gear, and
`signoff sim signoff/notchrx.toml startup` on it gives 0.117 to 0.189 us over
tt, ss_cold and ff_hot and their supply and temperature sweeps.

## Earlier runs

The crossings first ran on commit 065cc50, with the LNTA's first cut, and the
frontend then ran at two corners on commit 7209d6f, with the LNTA's second cut
before its L 0.35 common-gate device and the slower benches' settled reads.
Neither is the record, and both are kept because they show what the LNTA's
rework changed.

| Corner | S11 (dB), 065cc50 | iout (fF), 065cc50 | Least phase margin (deg), 065cc50 | pdcurrent (uA, at most 10), 065cc50 |
|---|---|---|---|---|
| ss_hot_1v62 | -25.43 | 104 | 70.9 | 0.55 |
| ff_hot_1v62 | -27.46 | 102 | 81.0 | 1.05 |
| ff_cold_1v98 | -14.80 | 77 | 69.6 | 0.69 |
| ss_cold_rc_low | -17.27 | 79 | 71.7 | 0.48 |
| ss_hot_1v62_rc_low | -25.69 | 119 | 73.7 | 0.55 |
| ff_hot_rc_high | -32.34 | 83 | 74.9 | 1.53 |
| ff_hot_1v62_rc_high | -21.92 | 92 | 80.4 | 1.05 |

| Row | ff_hot_1v62_rc_high, 7209d6f | ss_hot_1v62, 7209d6f |
|---|---|---|
| conv_gain (dB, at least 22) | 23.48 | 23.48 |
| rejection (dB, at least 25) | 30.38 | 30.85 |
| compression (dB, -1 to 1) | -0.63 | -0.90 |
| held_cm_drift (mV, at most 20) | 29.5 (missed) | 36.3 (missed) |
| readout_headroom_beats (mV, at least 0) | 197.5 | 79.2 |
| bank_lead (ps, at least 350) | 644 | 660 |

The review expected the first cut's gain to fall near 20.7 dB at ff, 1.62 V,
125 C with resistors and capacitors high. The first cut was not run there by
the frontend, because its LNTA had already been replaced. The second cut keeps
23.5 dB there on 7209d6f.

## Whole front end

`signoff sim crossings/notchrx.toml frontend --corner CORNER -j 3` on e2d7c09,
whose circuit is that of 8578409 (the LNTA's clear switch and load cascode
from vcm, and the faster vcm buffer), all seven corners, output under
build/crossings/frontend. Each run took 14 to 25 CPU minutes. active_power and
the two function rows are stated at typical, and are shown here only because
the sign-off rows judge the same figures.

| Corner | conv_gain (dB, at least 22) | rejection (dB, at least 25) | compression (dB, -1 to 1) | held_cm_drift (mV, at most 20) | readout_headroom_beats (mV, at least 0) | bank_lead (ps, at least 350) | Power (mW) |
|---|---|---|---|---|---|---|---|
| ss_hot_1v62 | 23.59 | 30.62 | -0.79 | 15.5 | 98.0 | 661 | 7.21 |
| ff_hot_1v62 | 26.40 | 28.92 | -0.93 | 13.2 | 130.6 | 645 | 9.82 |
| ff_cold_1v98 | 29.15 | 30.23 | -0.29 | 5.9 | 363.4 | 614 | 10.67 |
| ss_cold_rc_low | 27.22 | 30.18 | -0.47 | 19.7 | 32.9 | 667 | 6.50 |
| ss_hot_1v62_rc_low | 25.73 | 28.79 | **-1.42** | 18.8 | 22.3 | 661 | 9.35 |
| ff_hot_rc_high | 24.97 | 31.29 | -0.28 | 3.5 | 420.7 | 645 | 11.12 |
| ff_hot_1v62_rc_high | 23.74 | 30.76 | -0.52 | 8.1 | 207.6 | 645 | 7.55 |

Misses are in bold. Only compression at ss_hot_1v62_rc_low is missed, by
0.42 dB, as on the earlier circuit. held_cm_drift, which was missed at four
crossings on bf6591c and 7209d6f (25.8 to 36.3 mV), now holds at all seven,
because the vcm buffer recovers from the sampler's load within about 100 ns.
The largest drift is 19.7 mV at ss_cold_rc_low, in the -28 dBm beat. The
frontend at ff_cold_1v98 now gives figures: its pin level passes the script's
3 dB check, where on bf6591c it was refused at 3.1 dB under -60 dBm. The worst
gain is 23.59 dB at ss_hot_1v62, where resistors and capacitors are high and
the supply low.

On bf6591c (LNTA second cut, slower vcm buffer) the same bench gave gains of
23.63 to 27.15 dB, rejections of 28.23 to 30.43 dB and the same compression
miss (-1.42 dB), with held_cm_drift missed at ss_hot_1v62 (36.3 mV, on
7209d6f), ss_cold_rc_low (32.9), ss_hot_1v62_rc_low (25.8) and
ff_hot_1v62_rc_high (34.4).

### Compression at ss, 1.62 V, 125 C with resistors low

The compression row is missed at ss_hot_1v62_rc_low: the -28 dBm beat reads
1.42 dB under the -60 dBm beat, against a limit of 1 dB. It is a binding row
of the specification, so the LNTA must be mended for it. Re-reading the same
table on the top plates instead of the outputs (a scratch script over
scripts/frontend.tcl, not kept) gives
26.20 and 24.84 dB, that is 1.35 dB of the 1.42 dB before the readout. The
followers keep 17 mV of headroom in that beat and do not clip.

During the strong beat iout swings from 0.28 to 0.86 V (iout_min_v and
iout_max_v of the deck) around its 0.50 V operating point. There MC keeps
49 mV and ML2 73 mV over their Vdsat (see below), so each cascode leaves
saturation early in its half of the swing and the LNTA's output resistance
falls over a good part of every window. The compression follows the NMOS
stack's margin, MC and MCG together: 119 mV and 1.42 dB at
ss_hot_1v62_rc_low, 136 mV and 0.92 dB at ff_hot_1v62, 190 mV and 0.54 dB at
ff_hot_1v62_rc_high.

The figures above are from bf6591c. The run on e2d7c09 gives the same
-1.42 dB, with iout swinging from 0.28 to 0.89 V in the strong beat, so the
load cascode's gate from vcm did not change it. The cause is the one behind
lnta_rout_crossings, the constant-gm bias running the LNTA's stacks harder with
resistors low, and the fix left is the same: an LNTA current that does not grow
as 1/R. The three attempts on that margin are in lnta-headroom-1v62.md.

### Held common mode drift

This part describes the circuits of bf6591c and 7209d6f. On e2d7c09 the row
holds at every crossing (above).

held_cm_drift is missed at ff_hot_1v62_rc_high, by the first beat alone
(34.4 mV, against 3.4 and 15.5 mV on beats 2 and 3). The mean of the eight top
plates over each bank cycle shows why. After clear falls at 15 ns it dips from
0.607 V to 0.586 V near 150 ns and climbs back with a time constant of about
100 ns, so it is still moving by 23 mV over the first beat (190 to 496 ns).
At ff_hot_1v62 the same dip is shallower and recovers faster, and the first
beat drifts by 8.1 mV.

| Corner | vcm buffer crossover (MHz) | LNTA loop crossover, running (MHz) | cm_drift_beat1_mv |
|---|---|---|---|
| ff_hot_1v62_rc_high | 0.88 | 3.06 | 34.4 |
| ss_hot_1v62 (7209d6f) | 0.97 | 3.25 | 36.3 |
| ff_hot_1v62 | 1.43 | 5.10 | 8.1 |

The drift follows the resistors: with them high both loops carry less bias
current and are slower, the vcm buffer most of all. Top plates in hold sit on
the lifted bottom plates, that is on vcm, so a slow vcm recovery after clear
(the sampler puts about 20 pF on vcm while clear is high) shows directly in the
held common mode. The deck does not save vcm or the LNTA's gate, so we did not
separate the two loops' shares.

held_cm_drift is also missed at ss_hot_1v62_rc_low (25.8 mV) and
ss_cold_rc_low (32.9 mV), but there by the third beat, the -28 dBm one, while
the first beat drifts by 8.4 and 6.9 mV. When the strong tone starts at
804 ns the top plates' mean steps down by about 20 mV within 50 ns and then
climbs back by about 15 mV over the beat, the shape of a DC current that the
strong signal adds at iout and the common-mode loop then removes. At
ss_cold_rc_low the beat swings iout from 0.20 to 0.90 V, the widest of the
runs, because the low capacitors give the most gain (27.1 dB). The NMOS
cascode stack leaves saturation at the bottom of that swing, which rectifies
part of the signal current. The fix is the LNTA headroom below, and a
common-mode loop fast enough to remove such a step within a few windows.

The row was written so that the beats are read on a settled circuit. In the
part the samples count only once ready rises, and the sequencer times clear
and ready from the settling measured at the three sign-off corners. The
wake-up bench is not among the crossings' benches, so whether ready waits long
enough at these corners was not run. The fix proposed is still in the design: a vcm buffer whose crossover
stays above about 1.5 MHz with resistors high (its bias follows the
constant-gm core, so it loses current exactly where the loop is slowest), or a
faster recovery from clear. Moving the first beat later would hide it, so it is
not proposed.

## Keeping the cases

A row's `at` reaches supply and temperature at a corner, so the first three
crossings can be rows of the sign-off configuration. Rows of this form,

    [[spec]]
    name = "s11_crossings"
    figure = "s11.s11_max_db"
    max = -10
    unit = "dB"
    corners = ["ss_cold", "ff_hot"]
    at = {vdd = [1.62, 1.98], temp = [-40, 125]}
    reason = "each process corner with its passives over the whole supply and temperature ranges"

run each process corner at all four ends of the supply and temperature ranges.
The same form for stability and startup was run from a scratch configuration,
not kept, on commits 7209d6f and 68160b8. All
three rows were met on both, startup by 6 ns on 68160b8, and the figures at
ss_cold with temp 125 and at ff_hot with vdd 1.62 equal those of ss_hot_1v62
and ff_hot_1v62 exactly. The three benches take about 4 CPU minutes for the 24
runs. The LNTA's rows lnta_rout and lnta_iout_headroom in the same form would
fail at ff_hot with vdd 1.62 until the LNTA is mended, so they would need a
pending line each until then.

The frontend costs about 27 CPU minutes a corner and the power-down bench
about 8, so they stay with `make crossings`, since CI is already over its CPU
budget. The corners that swap the passives cannot be a row's `at`, and a
corner added to the sign-off configuration would run every row there, so they
also stay with `make crossings`.
