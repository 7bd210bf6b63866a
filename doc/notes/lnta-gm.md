# Measuring the LNTA's Gm

The gain formula needs the short-circuit transconductance, the current that
reaches the sampling capacitor per volt on the pin. It is smaller than the input
conductance, because part of the signal current is lost at the fold node, and it
can only be read with the common-mode loop in control.

## The held-output pitfall

The first Gm check held iout at the common-mode level with a voltage source.
That opens the common-mode loop, since the loop senses iout and the source fixes
it. The loop amplifier then sees a constant error and drives the common-gate gate
to wherever its offset puts it, so the stage runs at a current the design never
sets and the source absorbs the difference. On the first cut that gave the
following (a deck of the LNTA with its gate held, ngspice by hand on the first cut's netlist):

| Corner | Gate (V) | CG current (mA) | DC into the source (mA) | Gm held (mS) |
|---|---|---|---|---|
| tt | 0.83 | 3.14 | -1.31 | 16.3 |
| ss_cold | 0.96 | 2.50 | -1.34 | 13.2 |
| ff_hot | 0.70 | 3.05 | -0.21 | 26.2 |

None of these is the circuit's operating point, so the figure says little about
the design.

## How it is read now

bench/s11.sp drives a copy of the LNTA whose iout goes into 1 nF through a 0 V
source. At 433.92 MHz that is a short, while at DC it is open, so the loop still
holds iout at vcm and the stage sits at its real bias. `gm_ms` is the current in
the source over the pin voltage. bench/noise.sp reads the same figure the same
way and uses it in the kT/C and readout terms of its estimate.

With the loop in control the first cut had 24.6, 21.8 and 25.7 mS at tt,
ss_cold and ff_hot (bench/s11.sp of commit 14a9826 on the first cut's
schematic, by hand), under the 25 mS plan and short of
23 mS at ss_cold.

## Fix

The common-gate device went from L 0.15 to L 0.35 (W 450 in 90 fingers), so its
ro no longer shunts the fold node, and the cascode now carries 20 units of the
bias instead of a fixed 0.9 mA share behind a triode load. The fold source takes
100 units (2 mA at tt) and is cascoded by MFC. Results, `signoff sim
signoff/notchrx.toml s11` at each corner on commit 52997ff:

| Corner | gm_ms | Zin (ohm) | S11 worst (dB) | CG current (mA) |
|---|---|---|---|---|
| tt | 29.9 | 32.5 - j3.3 | -13.3 | 2.33 |
| ss_cold | 24.3 | 38.9 - j5.1 | -17.2 | 1.45 |
| ff_hot | 34.0 | 29.1 - j2.7 | -11.5 | 3.73 |

Zin sits below the 40 ohm of the plan at tt and ff_hot. The constant-gm bias
lets the current rise by 60% from tt to ff_hot, and the width is set by Gm at
ss_cold, where 23 mS is the row. S11 keeps 1.5 dB to its limit at ff_hot.
