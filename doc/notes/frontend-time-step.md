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
