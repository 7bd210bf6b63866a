# Bias start-up kick

The start-up circuit of the constant-gm bias first had its kick transistor between vbp and core_gate, so that it pulled the PMOS gates down and pushed current into the diode M3 at the same time. At ss_cold this held a false operating point at 1.6 V and below. The kick device, fully on, shorted vbp to core_gate, which turned the core into one diode-connected pair carrying about 0.4 uA. The vbn branch then stayed too weak for M11 to pull the start node low, so the kick never released.

The kick (M12) now pulls vbp to vss and is released by M11 once vbn carries a fraction of its final current. With that change the core starts at every corner simulated, including ss and ff at 1.62 V at both temperatures and the cross-process corners, and the start-up bench (bench/startup.sp) settles to 1% within 0.085 us to 0.123 us at tt, ss_cold and ff_hot (CI run of 718d7cf, schematic). The false operating point and the other process and supply corners were seen in design runs outside CI, which were not kept.
