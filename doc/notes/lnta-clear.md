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
the loop is about ten times faster. The frontend bench no longer shows a
collapse. Its figures on the circuit of commit 0891ff7 (`signoff sim
signoff/notchrx.toml frontend --corner CORNER`; the tt and ff_hot runs were made
at commits 4d3dfd2 and 09ab2b0, which change no circuit):

| Corner | gain_db | rejection_db | compression_db | headroom_mv | vcm_v | power_mw |
|---|---|---|---|---|---|---|
| tt | 26.26 | 30.55 | -0.19 | 222 | 0.545 | 8.21 |
| ss_cold | 23.96 | 31.26 | -0.77 | 83 | 0.484 | 4.89 |
| ff_hot | 28.08 | 29.38 | -0.44 | 331 | 0.604 | 14.20 |

At ss_cold the mean of the eight top plates moved by about 60 mV over the run
instead of collapsing (0.55 V to 0.62 V, read from the ss_cold run on commit
ccfee2c in 40 ns steps). The compression at ss_cold, -0.77 dB, is inside the
row but not within 0.5 dB, and its cause has not been found. iout reaches
0.20 V in the -28 dBm beat, which takes the cascode out of saturation at the
bottom of the swing, and is the first suspect.

## Wake-up

The second version failed the wake-up run at ss_cold: after ready the
common-gate current was 0.3 nA, iout sat 0.68 V over vcm and vcm at 0.57 V
(`signoff sim signoff/notchrx.toml wakeup --corner ss_cold` on commit ccfee2c,
`sampler_dc_ua` 2713). A transient of notchrx_core with bias_en raised at 20 ns
and clear released at 470 ns (ngspice by hand) showed why.
The local reference ran at 20 uA and took until about 360 ns to pull down the
2.6 pF of PMOS gates, so the stage reached its diode point only after that, and
the 2 um clear switch then charged the 20 pF gate too slowly. At release the
gate was at 0.54 V instead of 0.69 V, iout ran up to 1.3 V, and the OTA slewed
the gate at 1 V/us.

The local reference now runs at 60 uA (MR1 and MR2 at three units, RR2 as three
resistors in parallel), and MCL is W 6. In the same transient on commit 0891ff7
(`wk/wk_v2.dat`) the gate reaches 0.693 V before release and moves by 3 mV after
it, and iout is back within 15 mV of vcm 80 ns after release:

| Time (ns) | iout (V) | vcm (V) | gate (V) |
|---|---|---|---|
| 460, clear asserted | 0.743 | 0.628 | 0.629 |
| 480 | 0.602 | 0.611 | 0.697 |
| 550 | 0.488 | 0.501 | 0.690 |
| 650 | 0.539 | 0.531 | 0.691 |
| 690 | 0.528 | 0.526 | 0.692 |

That transient gives the LNTA 450 ns from bias_en to the release of clear. The
sequencer gives it about 320 ns, and the wake-up run at ss_cold on commit
0891ff7 still fails in the same way (common-gate current 0.9 nA after ready,
vcm at 0.573 V, `sampler_dc_ua` 2672). In both transients the fold and load
sources turn on only about 330 ns after bias_en, and the 60 uA reference did
not move that time. The cause of that delay is not found yet. The bias core
settles about 220 ns after pd falls (`bias_us`), and the 60 kohm and 1 pF on
vbn add about 60 ns.

We also tried a clear state that ties the gate, the fold node and iout together,
so that the stage becomes a diode that carries exactly the fold and load
currents and settles within nanoseconds once the sources are on (commit
94c07dc). With bias_en at 140 ns and clear released at 459 ns, as in the
sequencer (`wk/wk.dat`), the sources were still off at release, the gate was at
0.08 V, and iout ran up to 1.38 V. That version was not run through the frontend
bench and was taken back (commit 52997ff).

Open: the LNTA must be at its diode point when clear falls. Either its bias
path gets faster, or the sequencer waits two more 16 MHz cycles (BIAS_WAIT 7,
ready about 0.81 us after pd), which stays inside the 1 us row.

The sequencer now waits BIAS_WAIT 7 (commit e069d20), and the wake-up run at
ss_cold on that commit (`signoff sim signoff/notchrx.toml wakeup --corner
ss_cold`) no longer ends with a dead stage: the sampler's DC current after ready
is 5.9 uA and the common-gate device carries its 1.43 mA at the end of the run.
It still does not reach its diode point before clear falls. Read from the run's
table:

| Time (ns) | Bias device (uA) | Common-gate device (mA) | vcm (V) | Outputs' mean (V) |
|---|---|---|---|---|
| 225, bias core up | 28 | 0.000 | 0.16 | 0.00 |
| 500 | 28 | 0.000 | 0.68 | 0.04 |
| 585 (clear fell at 563) | 28 | 0.22 | 0.63 | 0.02 |
| 700 | 28 | 0.77 | 0.59 | 0.33 |
| 846, ready | 23 | 1.41 | 0.52 | 0.04 |
| 1000 | 23 | 1.43 | 0.47 | 0.02 |

So the common-gate current starts only about 350 ns after the bias core, and
once clear is released the loop slews the 20 pF gate at about 1 V/us for
300 ns. vcm follows the stage's start and is still at 0.47 V, rising, at the
end of the run, and the outputs sit near 0 V after ready. The rows
wakeup_final (1.01% against 0.5%) and wakeup_held_cm (70.7 mV against 20 mV)
fail there, as they should: ready does not yet mean valid samples at ss_cold.
The delay inside the LNTA's own reference (vbn through 60 kohm and 1 pF to
MR1, MR3 and MR5, which then have to pull the 2.6 pF of PMOS gates on vbpl and
the 1 pF on vbpc away from vdd) is the first suspect and is not yet measured
node by node.

vcm itself overshoots to 0.68 V while clear is asserted and is still 30 mV over
its tap 220 ns after clear falls (doc/notes/vcm-buffer-output-impedance.md).

## The reference filter during clear

Measured node by node, the delay was the filter itself. A light deck of the
bias core, the vcm buffer and the LNTA, with the sampler as 583 ohm switched
from iout to vcm when clear falls (ngspice by hand, about 4 s a run),
shows it at ss_cold with bias_en at 140 ns and clear falling at 563 ns, as in
the sequencer. The bias core is up at 200 ns. vbnf then follows vbn with the
filter's 73 ns (52 kohm on 1 pF and the gates of MR1 and MR3), and MR1, which
sits near its threshold at ss_cold, passes almost no current until vbnf is
within some 50 mV of vbn. That takes about 200 ns, so vbpl leaves vdd only at
350 ns. vbc and vbpc follow, and the common-gate stage is still far from its
diode point when clear falls.

The switch MBF (W 2, L 0.15) now shorts the 60 kohm while clear is asserted.
The filter is still in place whenever the sampler runs, which is when the
readouts kick vbn. In the same deck:

| Node at ss_cold | Filter kept | Filter shorted during clear |
|---|---|---|
| vbpl below 0.5 V | 430 ns | 245 ns |
| vbc within 2 mV of final | 700 ns | 400 ns |
| Gate (cg_gate) at clear's fall | 0.41 V, final 0.76 V | 0.760 V, final 0.760 V |
| Gate at 1000 ns | 0.64 V, still slewing | 0.760 V |

The wake-up run at ss_cold on commit a1ea7f2, which also has the faster vcm
buffer of doc/notes/vcm-buffer-output-impedance.md (`signoff sim
signoff/notchrx.toml wakeup --corner ss_cold`), now meets its rows: wakeup
0.813 us, wakeup_final 0.078% (was 1.01%), wakeup_held_cm -2.4 mV (was
70.7 mV), sampler_dc 6.2 uA.

With the vcm buffer's doubled output stage as well (commit b29e0ff) the same
run gives wakeup 0.813 us, wakeup_final 0.063%, wakeup_held_cm 0.14 mV and
sampler_dc 5.3 uA, so ready now means valid samples at ss_cold.
