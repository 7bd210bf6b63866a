# PMOS headroom in the LNTA

The PMOS side of the LNTA is a regular-Vt source (ML1, and MF for the fold) with
0.2 V of res_high_po in its source, under an lvt cascode (ML2, and MFC for the
fold). Both cascode gates sit on vbpc, made by the lvt diode MR4 under the
resistor RPC. With MR4 at the cascodes' current density, the drop on RPC less
the 0.2 V in the sources is what the sources get as Vsd.

## First cut

At ss, 1.62 V and -40 C a regular pfet_01v8 needs about 1.2 V of Vsg for a few
microamps per micron. The first LNTA took the load cascode gate from a regular
PMOS diode, which left the load source 0.11 V of Vsd. The second version made
the diode lvt, but at W 0.42 and with its body at its source, while ML2 had its
body at vdd. The narrow device and the missing body effect put MR4's Vsg well
away from ML2's, and ML1 was left in deep triode at every corner (Vds less Vdsat
of -212, -139 and -315 mV at tt, ss_cold and ff_hot, bench/s11.sp by hand on
the first cut's netlist). That is the main reason for the first cut's low output
resistance (doc/notes/lnta-output-resistance.md).

## Fix

MR4 is now W 2 at 20 uA with its body at vdd, like ML2 (W 48, 0.37 mA at tt),
so the two run at nearly the same density and body bias. RPC (L 26.4) was set
by a sweep at the three corners: at ss_cold ML1 needs the drop to be large, at
ff_hot ML2 needs it to be small, because there the PMOS Vdsat grows to 0.45 V
with the 60% higher current of the constant-gm bias. ML2 had to be widened from
16 to 48 um for the same reason, which costs iout capacitance
(doc/notes/lnta-iout-capacitance.md).

Vds less Vdsat in mV, `signoff sim signoff/notchrx.toml s11` at each corner on
commit 52997ff (the figures `margin_*_mv`):

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| ML1, load source | 155 | 104 | 217 |
| ML2, load cascode (drain on iout) | 400 | 557 | 109 |
| MF, fold source | 152 | 107 | 205 |
| MFC, fold cascode | 713 | 880 | 388 |

The vcm buffer and the LNTA's loop amplifier have lvt PMOS input pairs for the
same reason, since their inputs sit near 0.5 V and a regular pair would leave
its tail no room at ss_cold. The source devices stay regular-Vt, so that
power-down still cuts every path with a regular-Vt transistor.

## Load cascode from vcm

vbpc now biases only the fold cascode MFC. ML2's gate is made from vcm and ML1
has its own reference with 0.1 V of degeneration, because a gate that sits a
fixed drop under vdd left ML2 in triode at ff, 1.62 V and 125 C
(doc/notes/lnta-headroom-1v62.md).
