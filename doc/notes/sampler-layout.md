# Sampler layout

The sampler is the one drawn block. layout/sampler.tcl draws it in Magic from
the kit's device generators and writes build/layout/sampler.gds (`make layout`).
The cell is 230.16 um by 155.29 um, 35,742 um2 (sampler.area_um2 from the LVS
check), and almost all of it is capacitor array. doc/sampler_layout.png is a
picture of it, redrawn by `make picture` with doc/sampler_layout.py.

## Floorplan

The 32 unit capacitors (cap_mim_m3_1, 16.8 um square, 0.575 pF) sit in four
rows of eight, surrounded by a ring of 28 dummies, on a pitch of 23.5 um by
18.4 um. Under the array run the eight top-plate bus lines, then the row of
discharge switches with the bottom-plate switches at its ends, then the four
integration switch pairs on the iout spine.

| Region | Contents |
|---|---|
| Array | 10 by 6 units; rows 0 to 3 and columns 0 to 7 are the core |
| Channels | left of every column, one metal4 track per row |
| Bus | eight metal3 lines, one per top plate, all of the same length |
| Discharge row | MD switches (lvt W 20, 4 fingers), bank A on the left; MLO and MHI switches (W 40, 8 fingers) at the ends |
| Integration row | four two-finger lvt devices, each finger one integration switch (W 5), drains shared on iout |

Dummy units have their top plates strapped to their bottom plates, and the
dummy ring's bottom plates form one metal3 ring tied to vss. LVS drops them as
shorted devices.

## Centroid assignment

Bank A fills rows 0 and 3 and bank B rows 1 and 2. Row 3 is row 0 turned
through 180 degrees, and row 2 is row 1 turned, so every capacitor has two
units on each side of the array centre and all eight share that centre.

| Row | Columns 0 to 7 |
|---|---|
| 0 | ia_p ia_n qa_n qa_p ia_p ia_n qa_n qa_p |
| 1 | ib_p ib_n qb_n qb_p ib_p ib_n qb_n qb_p |
| 2 | qb_p qb_n ib_n ib_p qb_p qb_n ib_n ib_p |
| 3 | qa_p qa_n ia_n ia_p qa_p qa_n ia_n ia_p |

A full common centroid cannot also match second moments with two rows per
bank. We gave the plus capacitors the outer and inner column pairs and the minus
capacitors the two pairs between, so I and Q of each bank see the same
quadratic gradient and only plus and minus differ, which a common-mode signal
alone would show. Every column holds four different nets, so its channel
carries four tracks. The track of row 3 lies nearest the column and each track
starts at its own row, so no stub crosses a track. Bottom plates are joined
along each row by short metal3 straps; rows 0 and 3 meet on a metal2 line in
the left channel (bot_a), rows 1 and 2 in the right one (bot_b).

## The iout spine

The integration switches are placed first. Each pair of switches is one
generated two-finger device: the kit's generator contacts the gates of short
fingers on alternate sides, so the two fingers keep separate gates and share
the middle diffusion, which is iout. Four pairs on an 8.4 um pitch leave a
metal2 spine of about 25 um. Each pair sits under its two discharge switches,
which are mirror images about the pair's centre, so every top plate runs the
same way from its bus line down to its switches.

## Integration switch size

The sampler's share of iout (eight switch drains, the spine and the couplings
to it) was read from the extracted layout with every integration switch open,
in an AC deck of the extracted netlist outside CI (work folder, extractions of
the layout script at each W, commit d7efb26 with W changed in the script and
the schematic). The on-resistance of one integration switch comes from a DC
sweep of the same extraction at ss_cold, with the source at the given voltage.

| W (um) | iout share, tt (fF) | ff_hot (fF) | ss_cold (fF) | Ron at ss_cold, 0.35 / 0.5 / 0.6 / 0.75 V (ohm) |
|---|---|---|---|---|
| 3 | 19.5 | 18.5 | 20.4 | 345 / 479 / 691 / 2742 |
| 4 | 25.0 | 23.7 | 26.1 | 251 / 345 / 490 / 1664 |
| 5 | 30.5 | 28.9 | 31.9 | 197 / 269 / 379 / 1202 |
| 6 | 36.1 | 34.1 | 37.7 | 162 / 219 / 305 / 924 |
| 8 | 47.1 | 44.4 | 49.3 | 120 / 161 / 222 / 654 |
| 10 | 58.2 | 54.7 | 60.9 | 95 / 128 / 177 / 516 |

Each um of W adds about 0.7 fF with the drains shared (each switch owns half a
drain). W 5 keeps the share at 29 fF at ff_hot, 11 fF under its 40 fF, which
leaves room for the wire from the LNTA, yet not yet drawn. Its Ron is above
the plan's 300 ohm over part of the range: with the held node between 0.37 and
0.63 V at ss_cold the conducting switch's source is at most 0.63 V, where Ron
is about 420 ohm, so the 0.31 mA peak at -28 dBm moves iout by about 0.13 V
beyond the held node, against 0.09 V in the plan. W 6 would give 0.11 V for
5 fF more.

The array bench prints the share (iout_sampler_ff) at every corner from the
same probe, on the clock generator's clear state.

## Array bench

bench/array.sp drives the extracted sampler from a model of the LNTA: 25 mS
from the pin voltage into iout, 20 kohm and 40 fF at iout, the LNTA's targets.
vcm is 0.31 vdd behind 35 ohm and 17 pF, the vcm buffer's output resistance
(0.7 mV for 20 uA) and its decoupling. The gates come from the clock generator
(spice/clock_gen.spice over the cg leaf schematics), and the two beats are
those of the mismatch deck. scripts/array.tcl reads gain and rejection from
the held top plates as the frontend does.

| Corner | rejection_db | gain_db | iout_sampler_ff | iout range (V) | Run |
|---|---|---|---|---|---|
| tt, W 4 | 33.22 | 25.65 | 25.0 | 0.435 to 0.647 | signoff sim array, extracted, layout of d7efb26 |
| tt | 32.96 | 25.65 | 30.5 | 0.441 to 0.634 | signoff sim array, extracted, commit 0358455 |
| ss_cold | 33.32 | 24.73 | 31.9 | 0.343 to 0.636 | signoff sim array, extracted, commit d0c6a89 |
| ff_hot | 32.60 | 26.61 | 28.9 | 0.519 to 0.670 | signoff sim array, extracted, commit 83103ff |

The layout did not change between these commits (the GDS of d0c6a89 compares
equal to that of 0358455). Each corner took 9 to 12.5 minutes of one core on a
loaded machine, nearly all of it in the clock generator.

## The chain on the extracted array

The frontend bench ran at tt on the extracted array and on the schematic
sampler, both with W 5 switches (signoff sim frontend at tt, commit 0358455;
the second with --schematic, commit 83103ff, same cells).

| Figure | extracted | schematic |
|---|---|---|
| gain_db | 22.87 | 23.81 |
| rejection_db | 29.07 | 29.44 |
| compression_db | 0.80 | 0.32 |
| vcm_v | 0.514 | 0.549 |
| iout_min_v, iout_max_v | 0.313, 0.904 | 0.309, 0.877 |
| power_mw | 6.93 | 7.03 |
| headroom_mv | 251 | 244 |

The extracted array costs 0.94 dB of gain at tt. Two parts of its netlist
account for some of that, though neither is isolated by its own run yet.

- Magic adds about 27 fF per unit between the top-plate metal4 and the
  bottom-plate metal3, beside the MIM device itself (107 fF on ia_p to bot_a),
  so each Cs carries 4.6% more, worth about 0.4 dB. The top-plate metal4 lies
  within the capm area, so this looks like the metal4 to metal3 overlap term
  counted across the capacitor. It has not been checked against another
  extraction.
- Each bottom plate carries 110 to 128 fF to the substrate and about 460 fF in
  all. Lifting both banks every window draws more from vcm than the schematic's
  150 fF estimate did, and vcm fell by 35 mV under the extracted array, on top
  of the sag already listed for ss_cold.

The top plates of different banks also couple through their tracks and bus
lines (17 fF from ia_p to ib_p, 10 fF from ia_p to qa_p), under 1% of Cs.

## Failures met

The first layout had 10,228 metal4 spacing errors in Magic's full rules
(met4.2, met4.5b). The script took the unit's half width as 8.93 um where the
generated cell is 9.33 um wide each side of its centre, so the strap that ties
each dummy's top plate to its bottom-plate strip stopped 0.3 um short of the
strip. The half width is now 8.4 um plus 0.93 um.

The next run had 120 metal1 spacing errors (met1.2) between the tie that joins
a device's alternate gate contacts and the via pads on its first strip. The tie
moved 0.05 um out, and the via pads on metal1 are now the via's own.

A script procedure named port replaced Magic's own port command, and the run
stopped at the final `port makeall`. Magic still exited with status 0, so
`make layout` now looks for an error in Magic's log and removes the GDS when it
finds one.

The CI run of 5ca84eb passed the sampler's DRC, LVS and extraction but failed
its row: the array bench drove the switches from the clock generator, whose
cells have no layout, so signoff judged array_rejection on the schematic even
though the array itself was extracted. The bench now drives the gates,
discharge, lift and bank nets from ideal sources timed from the clock
generator at tt (50% points and edges read from a run of the old bench), and
signoff/sampler.toml lists the sampler alone. `signoff sim signoff/sampler.toml
array` on commit 1170f24 reads 32.82, 33.01 and 32.35 dB at tt, ss_cold and
ff_hot, 0.15 to 0.3 dB under the figures with the clock generator in place,
and each run takes one CPU minute instead of eleven. The clock generator's own
phases at every corner are read by the phases bench of the front end.
