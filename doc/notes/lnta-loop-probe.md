# Where the LNTA loop is opened, and with which load

The first stability bench opened the LNTA's common-mode loop at its sense
input. It read a DC loop gain of 8 and a crossover phase that jumped between
runs, while the loop amplifier alone had a gain near 25 at 1 kHz. The loop has a
second path that does not pass through the sense input: the current that the
LNTA leaves in the sampler path flows into vcm, and vcm is the loop amplifier's
other input. The loop amplifier's output and the common-gate gate are therefore
separate ports of the lnta cell (drive and vg), tied by the level above, and
bench/stability.sp opens the loop there, where every path passes. The vcm buffer
is still opened at its own sense input, with the LNTA loop as part of its load.

## The running sampler

With one switch path closed, iout sees the Ron of two switches to vcm, about
250 ohm. While the sampler runs, iout averages to vcm through Ron + Tf/Cs, so
the loop gain is higher and the crossover later. The stability bench therefore
reads the loop a second time with a resistor of Ron + Tf/Cs from iout to vcm,
taking Ron at its 300 ohm limit and Cs at cap low (583 ohm), beside the array
with every switch open for its capacitance. bench/loopstep.sp steps the loop
with the clock generator, the sampler and the readouts running.

`signoff sim signoff/notchrx.toml stability` at each corner on commit 52997ff:

| Corner | vcm buffer PM (deg) / crossover (MHz) | LNTA, switch path closed | LNTA, running sampler | phase_margin_deg |
|---|---|---|---|---|
| tt | 78.4 / 1.29 | 83.0 / 2.52 | 79.4 / 4.90 | 78.4 |
| ss_cold | 78.1 / 1.05 | 83.7 / 2.11 | 82.1 / 3.59 | 78.1 |
| ff_hot | 79.3 / 1.60 | 82.0 / 3.25 | 77.0 / 6.15 | 77.0 |

The LNTA loop's DC gain is 74 to 139 with the switch path closed and 146 to 243
with the running sampler. A 40 uA OTA was tried to slew the gate faster after
clear. It pushed the running crossover to 12 MHz and the margin to 57 degrees at
ff_hot, and with a longer input pair it left the OTA's tail source 50 mV short
of saturation at ss_cold, so the OTA stays at 20 uA (design runs by hand, not kept).

## Step with the sampler running

bench/loopstep.sp releases clear at 15 ns, steps 40 uA into iout at 250 ns and
averages iout less vcm over whole 9.219 ns windows. The step first raises that
error by 40 uA times the sampler's average resistance, and the loop then takes
it back. The swing past the final value gives a damping and, for a two-pole
loop, a phase margin (`step_margin_deg`). The estimate also carries the vcm
buffer's slower recovery, because the stepped current flows into vcm until the
LNTA loop has taken it over, so it is a check on the AC figures rather than a
margin of its own.

At tt (`signoff sim signoff/notchrx.toml loopstep --corner tt` on commit
b5d9375) the error sits at 2.99 mV before the step, rises to 21.6 mV, falls with
a time constant near 30 ns to 0.49 mV about 90 ns after the step, and then comes
back to 3.38 mV over the next 100 ns without ringing. The window means, in mV,
are 21.3, 21.6, 18.7, 15.2, 11.7, 8.3, 5.5, 3.3, 1.8, 0.9, 0.5, 0.5, 0.7, 1.1,
1.6, 2.1, 2.5, 2.8, 3.1, 3.3, 3.4, 3.5, 3.5, 3.5, 3.4 and 3.3. The dip of 2.9 mV
below the final value reads as a 16% undershoot and so as 52 degrees, but its
slow return has the vcm buffer's time scale (1.3 MHz crossover), not the LNTA
loop's. We therefore keep the AC margins for the stability row and list no row
on `step_margin_deg`. The step was not run at ss_cold and ff_hot.
