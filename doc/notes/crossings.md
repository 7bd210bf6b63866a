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
