# Reading the frontend on a settled circuit

The frontend and mismatch benches drive three beats (two in the mismatch
deck) and read gain and rejection from the held outputs at the read instants.
Those figures mean something only if every output is inside its range and the
held common mode is at rest while a beat is read. The first cut checked
neither. Its first beat started 25 ns after clear fell, while the LNTA's
common-mode loop was still moving, and at ss_cold the followers were cut off
during the reads without any row failing.

## What the benches do now

The beats start at 190 ns, 175 ns after clear falls at 15 ns, and the runs end
at 1110 ns (mismatch at 803 ns). The common-mode loop that is being designed
for the LNTA settles in well under 200 ns, so 175 ns is enough for it. The
first cut's loop is not settled at 175 ns, and the results below show that.

scripts/frontend.tcl prints, for every beat (1 to 3):

| Figure | Meaning |
|---|---|
| headroom_beatN_mv | Lowest output less its own sink's Vdsat, over the read instants of beat N, outputs of the bank being read only |
| cm_drift_beatN_mv | Highest less lowest held common mode over the read instants of beat N, per bank, the larger of the two banks |
| held_cm_beatN_v | Mean held common mode over beat N (top plates, lift included) |
| headroom_min_mv, cm_drift_max_mv | The worst of the beats |

The held common mode at an instant is the mean of the four top plates of the
bank being read. Each sink's Vdsat is read at the operating point from its own
device, so a mismatch sample is judged against its own sinks. headroom_mv,
which the stretch row readout_headroom holds, is now the third beat's figure
with the same per-sink Vdsat.

The project's rows on these figures are readout_headroom_beats (at least 0 mV,
every corner), held_cm_drift (at most 20 mV, every corner), and for the
mismatch run mismatch_headroom, mismatch_cm_drift and mismatch_gain (at least
22 dB), over the six samples at tt and ff_hot. The 20 mV matches the ramp that
the architecture allows for the sampler's 20 uA of DC current (11 mV), plus the
common-mode content of the strong tone itself. An ideal sampler moves its held
common mode by 2.4 mV over the -28 dBm beat (tests/frontend.test, cm-still),
because a window of 8 taps does not hold exactly two periods of 437.31 MHz.

## The sign of compression

compression_db is the gain at -28 dBm less the gain at -60 dBm, so a front end
that compresses gives a negative figure, and the row allows -1 to 1 dB. A
common-gate stage and a charge sampler cannot expand, so a clearly positive
figure means the -60 dBm beat was read low. A large negative figure, on the
other hand, does not have to be compression either: when the strong beat is
read with outputs under their sinks' Vdsat, the followers clip. Either sign is
only trustworthy when the headroom and drift rows of the same run are met.

## Results on the first cut's LNTA

Both runs are `signoff sim frontend` with the deck of commit c3428cc (20 ps
step, trtol 20), extracted array.

| Figure | tt | ss_cold |
|---|---|---|
| gain_db | 23.53 | 4.27 |
| top_gain_db (top plates) | 24.10 | 21.81 |
| rejection_db | 30.12 | 20.57 |
| compression_db | 0.12 | 13.59 |
| headroom_beat1_mv, beat2, beat3 | 98, 279, 215 | -82, -79, -74 |
| cm_drift_beat1_mv, beat2, beat3 | 169, 174, 148 | 84, 117, 39 |
| held_cm_beat1_v, beat2, beat3 | 0.894, 1.123, 1.116 | 0.566, 0.635, 0.701 |
| power_mw | 7.01 | 3.84 |

The mean of the four outputs of bank A at its read instants shows what
happens (a scratch script over the tables of `signoff sim frontend` at tt and
ss_cold with the 40 ps step of commit 9396d4d, whose figures differ from those
above by at most 0.5 dB):

| Time (ns) | 36 | 146 | 257 | 478 | 810 | 1087 |
|---|---|---|---|---|---|---|
| tt, outputs' common mode (V) | 0.48 | 0.26 | 0.23 | 0.37 | 0.56 | 0.43 |
| ss_cold, outputs' common mode (V) | 0.30 | 0.08 | 0.005 | 0.004 | 0.06 | 0.05 |

At ss_cold the outputs sit near 0 V from 250 ns to the end of the run, so every
beat is read with the followers cut off, 74 to 82 mV under their sinks' Vdsat.
The top plates still carry 21.81 dB of gain, and the followers lose 17.5 dB of
it. The compression figure of +13.6 dB is the -60 dBm beat being clipped
harder than the -28 dBm one. At tt the outputs stay in range, but the common
mode falls for 200 ns after clear, rises for 600 ns and is falling again at
the end of the run, a slow swing of 150 to 175 mV inside each beat. This is
review item L9, and the fix is in the LNTA. Until it lands,
readout_headroom_beats fails at ss_cold and held_cm_drift fails at both
corners, which is what these rows are for.

The mismatch deck was run for two samples at tt (`signoff sim mismatch
--corner tt --samples 2`, deck of commit 863eeaa with a 40 ps step and
trtol 40). Both samples keep their outputs in range
and meet gain and rejection, but the held common mode drifts by 314 to 325 mV
over the first beat, so mismatch_cm_drift fails there as held_cm_drift does in
the nominal runs.

| Figure | Samples 1 and 2 |
|---|---|
| gain_db | 24.09 to 24.95 |
| rejection_db | 31.22 to 31.99 |
| headroom_min_mv | 128 to 142 |
| cm_drift_beat1_mv, cm_drift_beat2_mv | 314 to 325, 117 to 123 |
| CPU time | 1192 to 1208 s |

## Mended

The drift came from vcm, which fell by some 25 mV when the sampler started to
load it at clear's fall and took about 260 ns to come back
(doc/notes/vcm-buffer-output-impedance.md). With the vcm buffer's doubled
output stage the CI run of 8578409 reads held_cm_drift of 5.0, 15.9 and 5.0 mV
at tt, ss_cold and ff_hot, the largest in the -28 dBm beat at ss_cold, and
mismatch_cm_drift of 3.1 to 4.6 mV over the twelve samples.
