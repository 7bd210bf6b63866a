# Gain spread under mismatch

The design aim before drawing was a gain spread within 0.5 dB over the six
mismatch samples. The CI run of commit 5ca84eb (extracted array, LNTA second
cut) gives much more:

| Corner | Nominal gain (dB) | Samples' gain (dB) | Samples' top-plate gain (dB) | Rejection (dB) |
|---|---|---|---|---|
| tt | 26.41 | 24.32 to 27.69 | 24.84 to 28.21 | 30.51 to 30.91 |
| ff_hot | 28.10 | 26.84 to 28.04 (samples 2, 3, 4, 6) | 27.43 to 28.63 | 29.15 to 30.01 |

Samples 1 and 5 at ff_hot were refused by the pin-level check in that run
(doc/notes/source-level-check.md). Every sample keeps the gain row (22 dB)
with more than 2.3 dB to spare, and rejection hardly moves.

The spread is already on the top plates, so it comes before the readout: the
LNTA's short-circuit Gm or the sampler, not the followers. The first cut spread
from 22.19 to 24.78 dB at tt, so the second cut keeps the size of the spread
and moves it up by about 2 dB. Its cause is not found yet. The suspects are the
split of the signal current at the fold node, which depends on the cascode's
current (the difference of two mismatched PMOS sources, MF and ML2, through
the common-mode loop), and the loop amplifier's offset, which moves iout
against vcm and with it the cascode's and the load's margins. A mismatch run
of the s11 bench, which prints gm_ms and the margins, would separate them and
has not been made.
