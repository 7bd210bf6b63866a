# vcm buffer output impedance

The vcm buffer is two stages: an lvt PMOS pair at 2 uA a side into an lvt NMOS
mirror, then an lvt NMOS sink at the mirror's current density against a PMOS
source on vbp, with 4 pF of Miller compensation and 17 pF on vcm.

## First version

The first vcm buffer was a five-transistor follower with a 60 uA tail. Alone it
sat 25 mV above the divider tap, and with the LNTA and one sampler path closed
it sat 35 mV above it at tt. The lvt pair at L 0.5 has an intrinsic gain near 13,
and its two halves ran at Vsd differing by 0.33 V, which alone gave the 25 mV.
The follower's output impedance, about 2/gm or 5 kohm, added another 10 mV for
the few microamps that the LNTA's loop left in the sampler path. Going to two
stages brought vcm within 1 mV of the tap at all three corners. Those figures
come from design runs of the buffer outside CI, which were not kept.

## Under the running sampler

With a 60 uA source the buffer still let vcm sit at 0.46 V in the frontend
bench at ss_cold (CI run of 718d7cf), against 0.50 V. Each window lifts four
bottom plates from vss to vcm, and the charge for their parasitic capacitance
comes out of vcm, so the buffer must source a DC current of some tens of
microamps on top of whatever the LNTA leaves in the sampler. At ss_cold the
constant-gm bias gives the 60 uA source only about 40 uA.

The source is now 120 uA at tt (M6 W 96) and the sink W 120, so the sink's
density still matches the mirror. The buffer takes about 140 uA with its
divider, within its 0.2 mA budget. The frontend bench at ss_cold gave a mean vcm
of 0.484 V over the run (`vcm_v`, `signoff sim signoff/notchrx.toml frontend
--corner ss_cold` on commit ccfee2c), against a tap of 0.496 V, and the
stability bench gives the buffer 78 degrees of phase margin at every corner.

## Start-up overshoot

The stronger source makes a start-up hazard worse. The source follows vbp as
soon as the bias starts, while the sink waits for the first stage, whose 4 uA
tail slews the 4 pF Miller capacitor at 1 V/us. In the wake-up transient of the
LNTA note (ngspice by hand, commit 0891ff7, ss_cold) vcm rises to
0.68 V while clear is asserted and is still 0.53 V 220 ns after clear falls,
against a tap of 0.50 V. This is not fixed. A start-up clamp on vcm, or a
first stage that can slew faster, would remove it.

The first stage now runs at three times the current (MT W 9.6, M3 and M4 W 6),
so it slews the Miller capacitor three times as fast. In the light wake-up
deck of doc/notes/lnta-clear.md (ngspice by hand, ss_cold) vcm still
rises to 0.70 V while clear is asserted, but it is back within 8 mV of the tap
when clear falls, instead of 50 mV over it and 220 ns from recovery.

## The load of the running sampler

When clear falls the sampler starts to lift and discharge its capacitors and
draws a DC current of some tens of microamps from vcm. With the first stage at
three times its old current, a frontend run at ss_cold with vcm and the sink's
gate saved (by hand, circuit of commit a1ea7f2) shows vcm
falling by 24 mV within 90 ns of clear's fall and coming back only some 260 ns
later. The sink had to give up most of its current, so its gm and the output
pole fell with it. The held common mode drifted by 27.5 mV over the first
beat, which starts 175 ns after clear falls (`signoff sim
signoff/notchrx.toml frontend --corner ss_cold` on a1ea7f2).

A 60 uA load step on the buffer alone (ngspice by hand) gives
these figures, in mV from the level before the step:

| Buffer | Corner | Least vcm | 90 ns after | 190 ns after | Supply current with bias core (uA) |
|---|---|---|---|---|---|
| first stage 3x, output 1x | ss_cold | -42.3 | -34.5 | -4.0 | 149 |
| first stage 3x, output 1x | tt | -31.4 | -13.2 | -1.5 | 217 |
| first stage 6x, output 2x | ss_cold | -19.4 | -4.2 | -0.7 | 241 |
| first stage 6x, output 2x | tt | -16.2 | -2.1 | -0.6 | 354 |
| first stage 6x, output 2x | ff_hot | -14.3 | -1.3 | -0.6 | 531 |

The buffer now has twice the output stage (M6 W 192, M5 W 240) and six times
the old first stage (MT W 19.2, M3 and M4 W 12). It crosses over at 3.2 to
5.0 MHz with 68 degrees or more at every corner and supply and temperature
sweep point (`signoff sim signoff/notchrx.toml stability` at the three
corners, commit b29e0ff). With its divider it takes about 0.29 mA at tt, against the
0.2 mA that the plan gives it. The difference, 0.5 mW at ff_hot, comes out of
the margin of the power row.

With this buffer the frontend at ss_cold (`signoff sim signoff/notchrx.toml
frontend --corner ss_cold` on b29e0ff) holds the held common mode within
1.0 mV over the first beat (27.5 mV before, 48.0 mV in the CI run of
5ca84eb), 2.6 mV over the second and 15.6 mV over the -28 dBm beat (36.6 mV
in that CI run). vcm averages 0.495 V over the run, within 1 mV of its tap,
and the outputs keep 107 mV over their sinks' Vdsat. At ff_hot the power row
reads 14.65 mW against 15 mW (14.20 mW before).
