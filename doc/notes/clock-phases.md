# Gaps between the integration phases

Each integration switch connects iout to one capacitor for one tap. If two
adjacent phases conduct at once, the two capacitors share charge directly, and
since adjacent taps belong to I and Q, that mixes I into Q. If there is a gap,
iout is left on its own capacitance for that time and the charge goes into the
next tap instead. The gap is the safer of the two, but it shortens the
effective tap.

## Bench

bench/phases.sp runs the clock generator with the drawn sampler as its load,
the way the frontend has it, and scripts/phases.tcl reads the eight gate lines
(g_a0 to g_b3). The LNTA and the vcm buffer are replaced by their output
impedances (20 kohm and 40 fF on iout, 35 ohm and 17 pF on vcm), with no
signal. Clear falls at 15 ns and the reads start at 35 ns, two bank cycles
later, and run to the end of the transient at 60 ns.

A switch starts to conduct when its gate passes vcm plus its threshold, so
that is where the phases are measured. The threshold comes from a copy of one
integration switch (nfet_01v8_lvt, W 5, L 0.15) outside the array, with its
source at vcm and its bulk at vss. The array's own devices cannot be probed,
because extraction renumbers them. Every conducting interval of every gate is
found, the intervals are sorted in time, and each gap is the next interval's
start less the previous one's end, so the handover from bank A's last tap to
bank B's first is included.

| Figure | Meaning |
|---|---|
| gap_min_ps | Least gap between consecutive phases, negative for an overlap (row phase_gap, at least 0 ps) |
| gap_max_ps | Largest gap |
| overlap_max_ps | Largest overlap, 0 when there is none |
| width_min_ps, width_max_ps | Narrowest and widest conducting interval |
| threshold_v | vcm plus the switch's threshold at the operating point |

## Results

`signoff sim phases` at each corner on the extracted array. The deck runs
60 ns at a 10 ps step (commit 51f8811); the first runs used 70 ns at 5 ps
(commit 5d4987e), and the two agree within 0.8 ps.

| Corner | threshold_v | gap_min_ps | gap_max_ps | width_min_ps | width_max_ps | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.242 | 49.5 | 53.4 | 523.3 | 525.0 | 101 |
| ss_cold | 1.277 | 92.4 | 99.6 | 477.4 | 482.2 | 104 |
| ff_hot | 1.179 | 20.1 | 22.6 | 553.6 | 555.2 | 123 |
| tt, 5 ps | 1.242 | 49.3 | 52.7 | 523.6 | 525.5 | 226 |
| ss_cold, 5 ps | 1.277 | 92.2 | 98.8 | 478.2 | 482.3 | 129 |
| ff_hot, 5 ps | 1.179 | 19.7 | 22.1 | 554.3 | 555.5 | 194 |

CPU times are from a machine loaded with eight runs.

No corner overlaps. The least gap is 20.1 ps at ff_hot. At each corner the
gaps agree within 7.2 ps and the widths within 4.8 ps, just inside the tap
width budget of 5 ps systematic.

The threshold is high. At ss_cold vcm is about 0.50 V and the switch threshold
with its source there is 0.78 V, so a gate that swings to 1.62 V conducts for
only 480 ps of the 576.1 ps tap. For about 96 ps of every tap iout rests on
its own capacitance, and the switch enters each tap with little overdrive.
Even gaps delay every tap alike, so we expect them to cost little rejection,
though no run has separated that effect. The low overdrive also raises the
on-resistance early in each tap (see the switch Ron table in
sampler-layout.md), which is one more reason to keep the held nodes low.
