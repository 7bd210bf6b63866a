# The divider's start after the release of clear

In use clear comes from the sequencer, in the clk16 domain, so its release
falls at any phase of the 867.84 MHz clock. Every bench before the release
bench released it at one fixed instant against ck. At ss, 1.62 V, 125 C with
the passives high a release in a window of a few picoseconds of the 1152 ps
period left the quarter-phase divider stuck for good. Two fixes to the
synchroniser narrowed that window to a few femtoseconds at ss_cold, and a
chain of four flops now releases the divider.

## Bench

bench/release.sp drives clear through a kit buffer from 50 ps source edges.
Its first run releases clear 64 times, a 64th of a clock period apart,
across one period: clear is asserted for two periods and released for nine
in each cycle. The deck finds the two neighbouring releases between which
the delay from clear to the divider's hold (release) jumps most, the
synchroniser's decision point. The run ends at 816 ns, after the 64th
release's window and before a 65th release. It then runs single releases,
each in a transient of its own that is the same as the others up to its
release, with a 1 ps time step. A single release falls four clock periods
earlier than the first release of the run across the period, at the same
phase, 0.39 ns plus its phase after the start, since clear sets every flop
from the operating point on, so the first flop decides at the first rise of
its clock. Each run ends 9.2 ns after the first release of its level, after
the fifth integration pulse and the bank's first edge of its latest release.
First half a step before the earlier of the two releases and half a step
after the later one, then seven times 8 releases that divide the interval
around the largest jump into nine. The last are 0.0075 fs apart, a
612220032th of the period; phases are whole numbers of that unit, passed to
alterparam in three parts of fewer than seven digits, because the control
language prints a vector with six. Every table carries its release's source
instant, so that scripts/release.tcl knows its phase. It counts the releases
after which the first five integration pulses are not g_a0, g_a1, g_a2, g_a3
and g_a0, each at least three quarters of a tap wide, or bank does not
toggle before clear returns or the run ends (row release_start, and
release_start_slow_hot at ss, 1.62 V, 125 C), and the span of their phases
(release_failed_span). It fails when no two releases closer than 0.03 fs
straddle the decision point. It also prints the lead of the hold on the rise
of clock_p that ends its low phase, its lag after the fall that starts it,
and the latest fall of sync_2, the second flop's output, after the rise of
sync_clock that clocks it (release_sync_late).

Two earlier forms of the bench stepped over the window. The first followed
its 64 releases with 16 more, 2.25 ps apart, some twenty times the window
that the first fix below left open. The second ran four subdivisions of 8
releases down to 2.7 fs, but all 8 in one transient, so a release there did
not start from the same state as its neighbours, and near the decision
point the outcome flipped between releases 0.25 ps apart (Second fault,
below). In single releases the hold's lead falls steadily as a release
approaches the decision point (Third fault, below).

## Cause

The synchroniser was two dynamic stages, cg_sync_first and cg_sync_second,
clocked by aux_n. A release of clear just before an aux_n edge left the second
stage's output part-way and falling slowly, so the divider's hold fell up to
270 ps later than at other phases. Each pair of divider flops is one
cg_fast_reset and one cg_fast_set. The set flop needs the hold low early in
the low phase of its clock to precharge y, while the reset flop leaves clear
even when the hold falls during its evaluation. A late hold therefore released
a but not a_n on the rise of clock_p, and on the next ck_n edge b and b_n both
took 0. With a = a_n = 1 and b = b_n = 0 the ring holds its state, because a
takes the inverse of b and a_n that of b_n, b that of a_n and b_n that of a,
so nothing restores a complementary pair until clear is asserted again.

On commit b00c3a1, the release bench on the old synchroniser,
`signoff sim signoff/notchrx.toml release --corner tt,ss_cold,ff_hot` found no
failed start at tt, ss_cold and ff_hot, and two of the 16 fine releases at
ss, 1.62 V, 125 C failed. Their holds fell 70 ps before and 104 ps after the
rise of clock_p, while one that led by 128 ps started.

## First fix: two static flops

Both stages became cg_sync_flop, a static master-slave flop set by clear, on
the rising edge of aux_n, the second taking the first one's output. Its
slave is a clocked inverter whose pull-down takes aux_n directly, so the
falling output follows the edge by one stage. Its d passes two inverters
before the master, so that the master has closed before the first flop's
output moves on the same edge.

The first cut of cg_sync_flop had a NAND output behind a transmission-gate
slave and a small NOR master. Its hold fell 540 ps after aux_n at ss_cold,
after the rise of clock_p, and 79 of 80 releases failed there (a `signoff
sim` of the release bench on that uncommitted cut). A wider NOR, a lighter
local clock inverter and the clocked-inverter slave gave no failed start in
the first form of the release bench at any corner (9d49597).

## Second fault: the first flop's master

The first flop took d from vss. While clear was high, the NOR held mb low,
but in the low phase of aux_n the open master drove ma to 0, and in the high
phase only the master's clocked keeper pulled ma back up, slowly. A release
of clear in the high phase before ma had risen let mb rise against the
keeper and left the master undecided, and the open slave passed its slow resolution on to
sync_1, which then reached the second flop's edge undecided in turn. Its
hold fell late and slowly, and the divider stuck as before. This account
follows the circuit; the release bench saves only clear, the hold, clock_p,
bank and the gates, so the flops' inner nodes were not read in its runs.

On 313123b, with the subdividing bench of e03c61b, `signoff sim
signoff/notchrx.toml release --corner ss_cold` found one failed start at
ss_cold, 835.41 ps into the clock period, whose hold led the rise of
clock_p by 86.75 ps, and one at ss, 1.62 V, 125 C, 894.09 ps into the
period, whose hold fell 28.36 ps after that rise. Around the decision point
the outcome was not monotonic in the phase: releases 0.25 ps apart went
either way between 834.97 and 835.5 ps.

## Second fix: clear as the first flop's data

The first flop now takes clear itself as d. While clear is high, its master
is then set in both phases of aux_n: the open master passes the high d, and
the closed one holds ma high through its keeper, which agrees with mb. A
release while aux_n is high changes nothing until the next rising edge, and
only a release just before a rising edge leaves the master to resolve, with
a period before the second flop samples sync_1. cg_sync_flop is
unchanged; its schematic states that d must be high while clear is. The
decision point moved from about 830 ps to about 415 ps into the period at
ss_cold.

| Corner | Failed starts | Least lead (ps) | Least lag (ps) |
|---|---|---|---|
| tt | 0 | 353.3 | 183.1 |
| ss_cold | 0 | 242.5 | 272.4 |
| ss, 1.62 V, 125 C | 0 | 262.2 | 263.0 |
| ff_hot | 0 | 401.6 | 139.8 |

These are `signoff sim signoff/notchrx.toml release` at each corner on the
circuit of 6fbd501 (schematic, extracted sampler), 96 releases each, the last eight
2.7 fs apart; the CI run of 6fbd501 gives the same figures. Near the
decision point the outcome still flips between neighbouring releases, but
each one starts the divider, in that period or the next, and over the 96
releases the hold's lead spans at most 1.1 ps at each corner (353.3 to
354.1, 242.5 to 243.6, 262.2 to 263.3 and 401.6 to 402.2 ps in that CI
run).

## Third fault: one period is too short at ss_cold

On 21d8ed0, with the bench of 294e8f4, `signoff sim signoff/notchrx.toml
release --corner ss_cold` found the divider stuck after a single release
414.6927 ps into the clock period at ss_cold, less than 5.5 fs before the
decision point. Its sync_2 fell 198.6 ps after its aux_n edge, against
104.4 ps for releases far from the decision point, and its hold led the rise
of clock_p by 148.5 ps. The releases before it approach it steadily:

| Release (ps into the period) | sync_2 after its edge (ps) | Hold's lead (ps) | Start |
|---|---|---|---|
| 414.6762 | 111.6 | 229.9 | yes |
| 414.6817 | 128.6 | 220.0 | yes |
| 414.6872 | 152.6 | 196.0 | yes |
| 414.6927 | 198.6 | 148.5 | no |

That run ended at the default 30-minute time-out after 29 of its 58 single
releases, before the bench set its minutes. The same run with the bench's
minutes set, still on 21d8ed0, read all 122 releases at each corner:

| Corner | Failed starts | Their span (fs) | Least lead (ps) | Latest sync_2 after its edge (ps) |
|---|---|---|---|---|
| ss_cold | 7 | 5.83 | -535.8 | 582.2 |
| ss, 1.62 V, 125 C | 5 | 0.030 | -150.1 | 489.9 |

At ss_cold the delay from clear to the hold did not jump by a period at the
decision point: over the last 17 fs before it, it grew from 1614 to 1998 ps,
then in steps of 238, 132, 216 and 58 ps and on to 2743 ps, none of them a
tap. scripts/release.tcl then found no decision point and printed no
figures, because it looked for a step of more than a tap; it now takes a
step of a tenth of a tap, and the figures above are that script's reading of
the run's tables. Releases whose hold fell after the rise of clock_p by up
to 536 ps still started, a period late; the seven that failed lie between
them and the ones that start on time.

A release just before the first flop's aux_n edge leaves its master closed
on an undecided ma. The master regenerates through its clocked keeper, and
what is left undecided when aux_n falls passes to the slave, which holds
sync_1 part-way into the second flop's edge. In the scratch deck below, a
release at the decision point left ma between 0.45 and 0.49 V from 190 to
390 ps after the edge while mb rose slowly, and sync_1 fell 425 ps after
the edge. With a time constant of 70 to
85 ps at ss_cold (Attempts, below) a period of 1152 ps does not resolve a
release that close, and sync_2 falls late, as in the first fault.

## Attempts

The resolution was read on a scratch deck outside the project: cg_clock_input
on ck_n with 60 fF on clock_n, clear through the kit buffer, the flops, and
the clear_sync and release drivers with 100 and 30 fF on their outputs, at
ss, 1.62 V, -40 C with the passives high and a 1 ps step. A script bisected
the release instant to the decision point, to 5e-22 s, and read how late the
last flop's output fell after its edge for releases 10 ps to 1e-20 s before
it. Each figure below is that lateness in ps, "normal" 10 ps before.

| Synchroniser | Normal | 10 fs before | 1 fs | 0.01 fs | 1e-18 s | 1e-20 s |
|---|---|---|---|---|---|---|
| two flops, as on 21d8ed0 | 94.8 | 149.9 | 310.9 | 579.5 | 613.4 | 634.6 |
| two, both keepers 1 and 2 um (0.42), the slave's inverter 0.84 and 1.68 um (0.42) | 123.9 | 260.0 | 411.2 | 559.3 | 586.2 | 594.4 |
| two, all of those twice as wide again | 205.5 | 432.7 | 497.1 | 554.0 | 557.4 | 558.9 |
| two, the first of these with the master's NOR pfets at 1 um (2) | 157.4 | 448.5 | 526.3 | 587.4 | 592.3 | 594.1 |
| two, only the slave's inverter and keeper data devices at 0.84 and 1.68 um | 99.9 | 158.5 | 288.8 | 560.0 | 593.9 | 619.7 |
| two, that and the master's keeper data devices too | 100.3 | 206.9 | 364.6 | 572.8 | 603.3 | 619.9 |
| two, that and the keepers' clocked devices and local clock inverter doubled | 132.0 | 235.5 | 385.2 | 539.2 | 568.5 | 578.3 |
| three flops, as on 21d8ed0 | 116.9 | 116.9 | 116.9 | 117.2 | 208.8 | 515.7 |
| three, with the wider slave and master keepers above | 122.4 | 122.4 | 122.4 | 124.2 | 260.2 | 506.1 |
| four flops, as on 21d8ed0 | 141.3 | 141.3 | 141.3 | 141.3 | 141.3 | 141.3 |

With two flops the lateness grows by 160 to 200 ps a decade near 1 fs
(506.8 ps at 0.1 fs), a time constant of 70 to 85 ps, and no width tried
shortens it: wider
latches load the local clock and mb, and the normal clock-to-output delay
grows with them. Each added flop cut the window by about 3.5 decades, some
8 time constants or half a period, which reads as the master resolving
while it is closed and the slave adding little once the master reopens. A
third flop still let a release 1e-18 s before the decision point fall
92 ps late and one 1e-20 s before it 399 ps late, within reach of the
bench, whose last releases are 7.5e-18 s apart. Four flops keep the last
one's fall at its normal delay down to 1e-20 s, the closest release the
scratch deck made. Every added flop also loads aux_n, which slows its
edges and adds about 23 ps to the last flop's delay.

## Fix: four flops

x_sync_3 and x_sync_4, two more cg_sync_flop, follow the second flop, and
the fourth releases the divider and drives clear_sync. An undecided level
must now last three periods, not one, to reach the divider. cg_sync_flop,
the divider, the four 25% phases and the first window on phase 0 of bank A
are unchanged. The release reaches the divider two clock periods later, and
the model (model/notchrx_core.sv) arms its taps on the fourth ck_n edge. The
release bench releases clear for nine periods in cycles of eleven in its
run across the period, so that the later start still falls inside. The
added devices sit inside clock_gen, before the sampler and the readout in
the netlist, which changes the mismatch draws of the devices after them.

## The flops' clock

Four flops' clocks on aux_n load it twice as much as two did. In the CI run
of b745011, stopped once the failure was seen, the phases and frontend
decks at ss_cold found no integration phase at all: aux_n rose over some
400 ps, the fourth flop fell 142 ps after its edge, and the hold led the
rise of clock_p by 90 ps, so the A pair missed it as in the first fault
(that run's phases deck at ss_cold, rerun with the flops' nodes saved). tt
and ff_hot started as before, with the same gain and rejection.

| Clock of the four flops, in that ss_cold phases deck | Hold's lead (ps) | clock_p's rise against b745011 |
|---|---|---|
| aux_n, aux inverter 0.6 and 1.2 um (b745011) | 90 | |
| aux_n, aux inverter 1.2 and 2.4 um (3bca5c6) | 249 | 9 ps later |
| aux_n, aux inverter 1.8 and 3.6 um | 304 | 15 ps later |
| aux_n through cg_inverter then cg_inverter_strong | 143 | not read |
| aux_p through one cg_inverter_strong | 118 | not read |
| aux_n through cg_inverter_strong then cg_inverter_drive | 177 | 4 ps later |

The wider aux inverter loads gated_n, which drives clock_p and clock_n. In
the CI run of 3bca5c6 it moved the -28 dBm beat's read instants at ss_cold
against the RF tone, and ML2's least margin over the beat (lnta_swing_ml2)
went from 1.88 to -3.16 mV; the least phase gap at ff_hot went from 20.12
to 19.92 ps, under phase_gap_least's 20 ps. The flops now take sync_clock,
aux_n through cg_inverter_strong then cg_inverter_drive, and the aux
inverter is back at 0.6 and 1.2 um, so gated_n, which drives clock_p and
clock_n, carries the same devices as on 21d8ed0, and aux_n drives one
inverter's input in place of the flops' clocks.

With sync_clock, `signoff sim signoff/notchrx.toml phases --corner ff_hot`
gives a least phase gap of 20.14 ps, and `signoff sim signoff/notchrx.toml
frontend --corner ss_cold` gives the rows on the beat's extremes within
0.8 mV of the two-flop synchroniser's, both on 125687c:

| Row at ss_cold | c3e51dd, two flops | CI run of 3bca5c6 | sync_clock |
|---|---|---|---|
| lnta_swing_ml2 (mV) | 1.88 | -3.16 | 1.34 |
| lnta_swing_mc (mV) | 12.37 | 7.6 | 13.16 |
| held_cm_drift (mV) | 14.65 | 15.03 | 14.60 |
| readout_headroom_beats (mV) | 82.8 | 82.6 | 82.85 |

The frontend deck now sets the same 1 Tohm node shunt as the mismatch deck
(mismatch-operating-point.md): with sync_clock its operating point at
ss_cold failed dynamic gmin, true gmin and source stepping and the
transient fallback, and with the shunt it converges. Operating points alone
of the frontend, wakeup, pdcurrent, phases and model beat decks at tt,
ss_cold and ff_hot, on the same circuit, converged without it in every
other case. The release bench's figures with sync_clock are under Runs of the
fix, below.

## Runs of the fix

CI on a clean clone of d048920 (four flops on sync_clock, aux inverter
0.6 and 1.2 um) read 122 releases at each corner, 64 across the period and
58 single releases down to 7.5e-18 s apart (7.6e-18 s at ss, 1.62 V,
125 C):

| Corner | Failed starts | Least lead (ps) | Least lag (ps) | Latest sync_2 after its edge (ps) |
|---|---|---|---|---|
| tt | 0 | 299.3 | 237.2 | 25.6 |
| ss_cold | 0 | 176.8 | 338.4 | 607.7 |
| ss, 1.62 V, 125 C | 0 | 183.2 | 341.5 | 300.7 |
| ff_hot | 0 | 353.8 | 187.4 | 20.2 |

The lead at ss_cold is 65.7 ps smaller than with two flops (242.5 ps on
6fbd501), since the flops' clock now passes two more inverters, and
release_lead's 150 ps holds at every corner. At ss_cold releases on both
sides of the decision point left sync_2 to fall up to 607.7 ps after its
edge, and the third and fourth flops still released the divider at their
normal delay, on time before the point and a period late after it. The
same run gives the least phase gap at ff_hot as 20.14 ps and
lnta_swing_ml2 at ss_cold as 1.34 mV, as in the `signoff sim` runs above.

After that run the single releases were shortened again (ci-cpu-time.md):
they now fall four clock periods before the run across the period rather
than three. `signoff sim signoff/notchrx.toml release --corner ss_cold` on
38297ac again found no failed start in 122 releases at ss_cold and at ss,
1.62 V, 125 C, the decision point to 7.53e-6 ps, least leads 176.8 and
183.2 ps, and sync_2 up to 612.5 and 360.6 ps after its edge.

## What was not changed

The ring itself still cannot leave a state with both pairs equal. Any path
that restores a pair from one member of the other pair gives one flop a d
whose falling edge is the late one of that pair. Its x then rises late in the
precharge, which moved the first pulse by up to 8 ps at ss_cold in an early
cut (clock_gen-fixes.md), and the least phase gap at ff_hot keeps only 0.1 ps
over its 20 ps row. The fix therefore removes the late release instead.

## Effect on the other benches

The frontend, mismatch, model, loopstep and phases decks release clear two
clock periods before 15 ns, so that the divider, two edges later than
before, starts on the same ck_p edge as it did from 15 ns. The beats are
then read at nearly the same RF phases as before, and the rows on the
-28 dBm beat's extremes depend on that phase (above and below). The release falls
about 45 ps into the clock period in the release bench's terms, far from
the decision point at every corner.

The static synchroniser of 9d49597 did move that start: the two
synchronisers before and after it decided at different phases of the clock,
and at ss_cold the static one started the divider one clock period earlier
from that instant: bank first rises at 20.48 ns against 21.63 ns before. The
beats are then read at other phases of the RF tone against the windows.
`signoff sim signoff/notchrx.toml frontend --corner ss_cold` on 72dd66f and on
c3e51dd gives the same gain (25.54 dB) and bank lead (667 ps), while the rows
that read the -28 dBm beat's extremes move.

| Row at ss_cold | 72dd66f | c3e51dd |
|---|---|---|
| lnta_swing_mc (mV) | 7.42 | 12.37 |
| lnta_swing_ml2 (mV) | 14.02 | 1.88 |
| lnta_swing_mc_current (%) | 23.62 | 23.06 |
| switch_swing_overdrive (mV) | -94.0 | -107.1 |
| held_cm_drift (mV) | 19.97 | 14.65 |
| readout_headroom_beats (mV) | 79.6 | 82.8 |

The circuit of the front end is the same in both, so these rows depend on
the RF phase at which the windows fall, and a beat of 64 samples does not
find the worst of them. ML2's least margin over every phase is therefore
1.88 mV or less. No run over the RF phase has been made.
