# LNTA output resistance and the clear release

At ss_cold the frontend bench (CI run of 718d7cf, schematic) gave 22.39 dB of gain, 0.39 dB over the row's
limit, and a readout loss of 1.8 dB against 0.5 dB at tt. The outputs were
settled at every read instant (out over top plate 0.945 in the first windows,
in a design run outside CI),
but the common mode of the held voltages fell by about 20 mV per window early
in the first beat, and the followers ran out of headroom as it fell.

The cause is the LNTA's low output resistance. During clear iout sits at the
common-gate gate voltage, near 0.8 V at ss_cold, and when clear falls it moves
to the sampler's level near 0.46 V. The short-channel cascode, over a
common-gate device with little Vds to spare, gives the output only about
7 kohm, so that 0.3 V step changes the output current by about 40 uA (20 mV a
window on each capacitor, which integrates over two taps). The common-mode
loop, with its 0.5 MHz crossover, takes a few hundred nanoseconds to trim it.
The same resistance costs gain: Rout*Cs, near 16 ns, is not far above the
4.6 ns window, which is part of the 2.4 dB to 4.7 dB by which the corners fall
short of the formula.

Not fixed yet, and on the pending list (lnta_output_resistance). A longer
cascode raises the resistance but adds to the iout capacitance, which is already
over its budget, so the two are to be settled together with the corners.
