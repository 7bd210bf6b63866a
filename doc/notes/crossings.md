# Crossings

The three sign-off corners tie the passives to the transistors: ss_cold is
slow, cold and low supply with resistors and capacitors high, and ff_hot is
fast, hot and high supply with them low. The specification's ranges allow the
other combinations too, and some of them are worse for a block than either
corner. `make crossings` runs each block's shortest testbench once at seven of
these crossings. It is run by hand and never in CI.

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

The frontend takes 20 to 30 CPU minutes a corner, the array and pdcurrent
benches about 8, and the others seconds.

## Results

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
