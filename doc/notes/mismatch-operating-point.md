# Operating points of the mismatch samples

The CI run of 7bb6cee stopped the mismatch run at tt, sample 3 after its
45 minutes, and tt samples 2 and 5 took 1311 and 2010 CPU s against 500 to
680 s for the other fifteen. In all three the deck's first operating point
failed dynamic gmin, true gmin and source stepping, and ngspice fell back on
a transient operating point (samples 2 and 3) or needed source stepping on
the second (sample 5). signoff noted that the mismatch bench had an
operating point found only by the transient fallback.

## Cause

The failures move with the draws, not with one block. Operating points alone
of the mismatch deck, with signoff's start-up file, at tt for seeds 1 to 12
failed to the transient fallback at seeds 2 and 3 on 7bb6cee and at seed 7
on the circuit of 72dd66f, whose synchroniser had other devices, so the
draws of every later device differed. A stack whose devices are both off at
the operating point, such as a NOR's series pull-up or a clocked keeper,
leaves its middle node with no DC path but junction leakage, and with some
draws Newton does not settle those nodes.

## Fix

bench/mismatch.sp sets rshunt to 1e12, a 1 Tohm shunt from every node to
ground. Operating points alone then converged at seeds 2 and 3, and
`signoff sim signoff/notchrx.toml mismatch --corner tt` ran all six samples
without the fallback in 720 to 810 CPU s each, six at once. In samples 1, 4
and 6, whose points converged before, the gain moved by at most 0.013 dB
and the rejection by at most 0.1 dB against the CI run of 7bb6cee. The
largest held common-mode drift at tt is 4.26 mV, where the CI run of
2318354 read 32.1 mV in sample 2.
