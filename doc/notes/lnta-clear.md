# LNTA common-mode loop and clear

The sampler averages iout to vcm through Ron + Tf/Cs (about 550 ohm), so any
difference between the common-gate current and the fold and load sources flows
into the held capacitors and on into vcm at each discharge. The common-mode loop
senses iout through 200 kohm, compares it with vcm in a 20 uA lvt OTA, and drives
the common-gate gate, whose 20 pF is the dominant pole. The loop crosses over at
2 to 3 MHz with one switch path closed and at 3.6 to 6.2 MHz with the running
sampler (doc/notes/lnta-loop-probe.md).

## During clear

While clear is asserted no phase runs, and iout has no path but the LNTA. The
switch MCL ties iout to the common-gate gate, so the stage biases itself as a
diode through its cascode and settles where the common-gate current equals the
fold and load sources, with no current into vcm. The switch MCS holds the OTA's
sense input at vcm, so that the loop starts from zero error. When clear falls,
the gate keeps its voltage on the 20 pF, iout moves to the sampler's level, and
the loop only trims what the output resistance and the OTA's offset leave. A
dump switch from iout to vcm was considered and not built (it would put the
start-up imbalance of 2 mA into vcm, which takes 10 pC per 0.5 V).

## The collapse at ss_cold

In the first cut the loop crossed over near 0.5 MHz, with 1 uA in its OTA and
10 pF on the gate. After clear the held common mode at ss_cold fell from 0.30 V
to 0.04 V and recovered only near 900 ns (CI run of 718d7cf). The 0.3 V step of
iout from the gate level to vcm changed the output current by tens of
microamps through the low output resistance, and the loop took hundreds of
nanoseconds to trim it, while the sense input started at the gate level instead
of vcm.

The OTA now runs at 20 uA, the sense input is held at vcm during clear, the
output resistance is 20 kohm or more (doc/notes/lnta-output-resistance.md), and
the loop is about ten times faster.

## Wake-up

The second version failed the wake-up run at ss_cold: after ready the
common-gate current was 0.3 nA, iout sat 0.68 V over vcm and vcm at 0.57 V
(`signoff sim signoff/notchrx.toml wakeup --corner ss_cold` on commit ccfee2c,
`sampler_dc_ua` 2713). A transient of notchrx_core with bias_en raised at 20 ns
and clear released at 470 ns (run folder lnta, `wk/`, `wk_v1.dat`) showed why.
The local reference ran at 20 uA and took until about 360 ns to pull down the
2.6 pF of PMOS gates, so the stage reached its diode point only after that, and
the 2 um clear switch then charged the 20 pF gate too slowly. At release the
gate was at 0.54 V instead of 0.69 V, iout ran up to 1.3 V, and the OTA slewed
the gate at 1 V/us.

The local reference now runs at 60 uA (MR1 and MR2 at three units, RR2 as three
resistors in parallel), and MCL is W 6. In the same transient on commit 0891ff7
(`wk/wk.dat`) the gate reaches 0.693 V before release and moves by 3 mV after
it, and iout is back within 15 mV of vcm 80 ns after release:

| Time (ns) | iout (V) | vcm (V) | gate (V) |
|---|---|---|---|
| 460, clear asserted | 0.743 | 0.628 | 0.629 |
| 480 | 0.602 | 0.611 | 0.697 |
| 550 | 0.488 | 0.501 | 0.690 |
| 650 | 0.539 | 0.531 | 0.691 |
| 690 | 0.528 | 0.526 | 0.692 |

vcm itself overshoots to 0.68 V while clear is asserted and is still 30 mV over
its tap at 690 ns (doc/notes/vcm-buffer-output-impedance.md).
