# What the LNTA does during clear

The plan ties iout to vcm through a dump switch while clear is asserted, so
that the LNTA has a DC path while no phase runs. We did not build that version;
the reasoning below is arithmetic, not a simulation.

With the dump switch, any difference between the common-gate current and the
PMOS sources flows into vcm until the common-mode loop has settled. For a loop
that tracks a current ramp with time constant tau, the charge left in vcm is
about the current step times tau, independent of how slowly the sources ramp.
With 2.1 mA and a loop near 1 MHz (tau near 150 ns) that is some 300 pC, while
vcm's 17 pF of decoupling takes 10 pC per 0.5 V, and the vcm buffer can sink
only tens of microamps. vcm would be driven to a rail during every wake-up.

During clear the lnta cell therefore ties iout to its own common-gate gate
(switch MCL). The stage biases itself as a diode: the gate settles where the
common-gate current equals the sum of the fold and load sources, in tens of
nanoseconds, with no current into vcm. When clear falls the gate keeps that
voltage on its 10 pF, iout moves from the gate voltage to the sampler's level,
and the common-mode loop only trims the small change that the cascode's output
resistance and the loop amplifier's offset leave. The wake-up bench reports the
sampler's DC current after ready rises (sampler_dc_ua).
