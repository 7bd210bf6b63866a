# LNTA noise from its current sources

The noise bench first gave the LNTA a noise figure of 11.4 dB at tt, where a
common-gate stage matched to 50 ohm should come out near 3 dB to 4 dB.

The fold source (1.2 mA) and the load source (0.9 mA) were plain PMOS mirrors
in moderate inversion, with gm near 18 mS and 13 mS. Their drain noise reaches
iout without any attenuation and, referred to the input, adds roughly
4*gamma*gm/(Gm^2*Rs) to the noise factor, which is 3 and 2 for those devices.
The cascode gate and the load cascode gate were also fed straight from their
bias resistors, whose noise reached iout through the cascodes.

Each PMOS source now drops 0.2 V on a res_high_po in its source (the reference
diodes have matching resistors, so the mirror ratios hold), and both cascode
gates have 1 pF of decoupling. The LNTA's own noise figure is now 4.3 dB at tt
and 4.4 dB at ss_cold and ff_hot (bench/noise.sp, the nf_lnta_db figure, CI run of
718d7cf, schematic). The 11.4 dB of the first version came from a design run
outside CI.

## The current sources of the second version

The second version folds 2 mA at tt into its fold source and runs its local
reference at 60 uA, so the PMOS sources carry more noise current, and the
LNTA's own noise figure is now 6.1, 5.7 and 6.7 dB at tt, ss_cold and ff_hot
(`signoff sim signoff/notchrx.toml noise` at each corner on commit 94c07dc).

## Gm in the estimate

The bench first took the LNTA's Gm as its input conductance, the pin admittance
less the pad and the choke. That counts the signal current lost at the fold
node as if it reached Cs, so it made the kT/C and readout terms look smaller.
The bench now reads the short-circuit Gm, the current into its large capacitor
per pin volt, as bench/s11.sp does (doc/notes/lnta-gm.md). With it the DSB
estimate is 7.8, 8.2 and 8.0 dB at tt, ss_cold and ff_hot (same runs), within
the 10 dB stretch row.

