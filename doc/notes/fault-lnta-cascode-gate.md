# Planted fault: the LNTA's output cascode gate on vdd

tests/faults/lnta_cascode_gate.patch labels the gate of MC, the NMOS cascode
whose drain is iout, vdd instead of vbc. It is a one-label slip in
xschem/lnta.sch, and the netlist still builds and simulates. MC then leaves
saturation and no longer shields iout from the folding node, so the LNTA's
output becomes a few kohm of resistance and some 600 fF of capacitance. The
[[fault]] entry aims it at the lnta_rout row, which the s11 bench measures in
seconds.

`signoff sim signoff/notchrx.toml s11` on a patched copy of 19ac29e:

| Figure | tt | ff_hot | Without the fault (CI of 8578409) |
|---|---|---|---|
| Rout (kohm, at least 20) | 3.21 | 2.47 | 72.6 and 29.6 |
| Gm (mS) | 38.3 | 43.5 | 30.0 and 34.1 |
| iout capacitance (fF) | 622 | 620 | 122.5 and 131.9 |
| MC over Vdsat (mV, at least 100) | -310 | -435 | 131 and 117 |

lnta_rout and lnta_iout_headroom fail at both corners. The bench's supply and
temperature sweeps at the same corners give 2.1 to 3.5 kohm.

The same slip moves the model's parameters, because the model bench
characterises the patched LNTA. `signoff sim signoff/notchrx.toml model
--corner tt` on a patched copy of commit 779082c gave Rout 3.19 kohm, Gm 38.3 mS and an iout capacitance of 622 fF,
a model gain of 25.14 dB against 24.10 dB on transistors, so the model itself
misses its agreement row there by 0.04 dB. That row is not the fault's aim,
because the model bench takes about seven CPU minutes a corner.
