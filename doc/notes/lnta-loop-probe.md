# Where the LNTA loop is opened

The first stability bench opened the LNTA's common-mode loop at its sense
input. It read a DC loop gain of 8 and a crossover phase that jumped between
runs, while the loop amplifier alone had a gain near 25 at 1 kHz.

The loop has a second path that does not pass through the sense input: the
current that the LNTA leaves in the sampler path flows into vcm, and vcm is the
loop amplifier's other input. A probe at the sense input leaves that path
closed, so it does not measure the loop's return ratio.

The loop amplifier's output and the common-gate gate are now separate ports of
the lnta cell (drive and vg), tied by the level above. The stability bench opens
the loop there, where every path passes, and reads a DC loop gain of 24 to 115
and a phase margin of 79.7 degrees or more at tt, ss_cold and ff_hot (CI run
of 718d7cf, schematic). The first probe's figures came from design runs
outside CI. The vcm buffer is still opened at its
own sense input; the LNTA loop is then part of its load, as it is in operation.
