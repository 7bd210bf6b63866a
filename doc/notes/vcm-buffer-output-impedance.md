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
LNTA note (run folder lnta, `wk/wk.dat`, commit 0891ff7, ss_cold) vcm rises to
0.68 V while clear is asserted and is still 0.53 V 220 ns after clear falls,
against a tap of 0.50 V. This is not fixed. A start-up clamp on vcm, or a
first stage that can slew faster, would remove it.
