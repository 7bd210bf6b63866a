# LNTA output resistance

The sampler integrates the LNTA's current on Cs over a 4.6 ns window, so the
output must look like a current source for much longer than that. We ask for
Rout of at least 20 kohm at ff_hot, which makes Rout*Cs ten windows.

## First cut

The first cut gave 3.9, 5.5 and 2.2 kohm at tt, ss_cold and ff_hot (the
`rout_kohm` figure of bench/s11.sp by hand on the first cut's netlist). Two things caused it. The PMOS load source ML1 sat in deep
triode, because the cascode gate reference did not match the cascode
(doc/notes/lnta-pmos-headroom.md), so the PMOS side was one short device. The
NMOS side was a cascode at L 0.15 over a fold node that the common-gate device at
L 0.15 held low (its ro near 300 ohm). At ss_cold the held common mode then
drifted by about 20 mV a window after clear (CI run of 718d7cf), and the gain
there kept only 0.39 dB over its row.

## Fix

Both sides now have real cascodes. ML1 has 104 mV or more over Vdsat at every
corner, and the PMOS side is several hundred kilohms. The NMOS side is the
cascode's gm*ro times the fold node resistance, which is the common-gate
device's ro raised by its source impedance (50 ohm with the pad and choke) in
parallel with the cascoded fold source. The common-gate device went to L 0.35
and the cascode to L 0.25 for this, the fold source is cascoded by MFC, and the
load and cascode carry 20 bias units.

bench/s11.sp prints `rout_kohm`, the real part of the output impedance of the
LNTA alone at 108.48 MHz (the window rate), with the common-mode loop in
control, because the loop still acts there. `signoff sim signoff/notchrx.toml
s11` at each corner, on commit 52997ff:

| Corner | rout_kohm | Rout*Cs in windows |
|---|---|---|
| tt | 51.0 | 26 |
| ss_cold | 61.9 | 34 (Cs +11.5%) |
| ff_hot | 21.7 | 9.6 (Cs -11.5%) |

Two intermediate steps, from design runs of bench/s11.sp by hand: the
common-gate device at L 0.25 with the cascode at L 0.18 gave 16.2 kohm at
ff_hot, and L 0.35 for the common-gate device alone gave 18.7 kohm
(`s11_cgl35`). With the common-mode loop slowed to DC the same output reads
about 19 kohm at tt and 11.5 kohm at ff_hot near 100 MHz for the `s11_base`
sizes (`h/rout.sp`), so at the window rate the loop adds to the output
resistance rather than taking from it.

The price is capacitance on iout, through the wider output devices and through
the fold node, which the cascode's finite gm*ro lets iout see
(doc/notes/lnta-iout-capacitance.md).
