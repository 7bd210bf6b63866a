# Time step of the long transients

The frontend deck at tt took 29.7 CPU minutes with ngspice's default truncation
tolerance (trtol 7): 95,000 time points for 960 ns, near 60 a tap, because the
clock edges of each tap come at staggered times and each needs resolving. Three
corners of it and six mismatch samples of its two-beat sibling would have used
most of the 200 CPU minutes that CI may spend.

The frontend and mismatch decks now set trtol to 20; reltol stays at 1e-4. On
the same netlist at tt (a work folder outside CI, schematic, before the clock
generator's last changes) the two settings gave:

| Figure | trtol 7 | trtol 20 |
|---|---|---|
| gain_db | 24.57 | 24.68 |
| rejection_db | 28.61 | 28.81 |
| compression_db | 0.47 | 0.36 |
| CPU time | 29.7 min | 20.5 min |

The figures move by 0.1 dB to 0.2 dB, well inside the margins of the rows that
they are held to, and the run costs a third less.

## A coarser step, tried and dropped

With the beats moved to 190 ns the run is 1110 ns long, and we tried a 40 ps
step with trtol 40 to pay for the extra 150 ns. Both runs are `signoff sim
frontend --corner tt` on the extracted array with the same beats (commit
9396d4d, and the same deck with the step and trtol set back), on a machine loaded with
about eight runs:

| Figure | 20 ps, trtol 20 | 40 ps, trtol 40 |
|---|---|---|
| gain_db | 23.53 | 23.51 |
| rejection_db | 30.12 | 30.45 |
| compression_db | 0.12 | 0.14 |
| headroom_min_mv | 98.2 | 97.8 |
| cm_drift_max_mv | 174.1 | 176.7 |
| time points | 76,925 | 56,491 |
| CPU time | 1561 s | 1352 s |

The coarser step saves 27% of the time points but only 13% of the CPU time,
and it raises rejection by 0.33 dB. Going from trtol 7 to 20 had already
raised it by 0.2 dB, so the looser the step, the more optimistic the figure
that holds the least margin at ff_hot. The frontend and mismatch decks keep
20 ps and trtol 20.
