# PMOS headroom at ss_cold

The figures below come from operating-point runs outside CI (schematic), which
were not kept.

At ss, 1.62 V and -40 C a regular pfet_01v8 needs about 1.2 V of Vsg for a few
microamps per micron, and the bias's own PMOS unit runs at 1.26 V. With the
first LNTA the load cascode gate came from a tall regular PMOS diode, which put
the load source's drain at 1.51 V and left it 0.11 V of Vsd, at the edge of
triode.

The load cascode and its gate diode are now pfet_01v8_lvt, and the gate is set
by an lvt diode at the cascode's current density lowered by about 0.35 V on a
res_high_po. The source itself stays a regular-Vt device, so that power-down
still cuts the path with a regular-Vt transistor. The same limit shaped the
vcm buffer and the LNTA's loop amplifier: both have lvt PMOS input pairs, since
their inputs sit near 0.5 V and a regular pair would leave its tail no room at
ss_cold.
