# The divider's start after the release of clear

In use clear comes from the sequencer, in the clk16 domain, so its release
falls at any phase of the 867.84 MHz clock. Every bench before the release
bench released it at one fixed instant against ck. At ss, 1.62 V, 125 C with
the passives high a release in a window of a few picoseconds of the 1152 ps
period left the quarter-phase divider stuck for good.

## Bench

bench/release.sp drives clear through a kit buffer from 50 ps source edges
and releases it 64 times, a 64th of a clock period apart, across one period.
Clear is asserted for two periods and released for seven in each cycle. The
deck then finds the two neighbouring releases between which the delay from
clear to the divider's hold (release) jumps most, the synchroniser's
decision point, and four times over releases clear 8 more times, dividing
the interval between the two releases around the largest jump into nine.
The last subdivision's releases are a 419904th of a period, 2.7 fs, apart.
The subdivisions run with a 1 ps time step, because a release near the
decision point leaves a flop to resolve from a small imbalance. Each table
carries the source instant of its first release and the step, so that
scripts/release.tcl knows every release's phase. It counts the releases
after which the first five integration pulses are not g_a0, g_a1, g_a2, g_a3
and g_a0, each at least three quarters of a tap wide, or bank does not
toggle before clear returns (row release_start, and release_start_slow_hot
at ss, 1.62 V, 125 C), and the span of their phases (release_failed_span).
It fails when no two releases closer than 0.01 ps straddle the decision
point. It also prints the lead of the hold on the rise of clock_p that ends
its low phase and its lag after the fall that starts it.

The first form of the bench followed its 64 releases with 16 more, a 512th
of a period (2.25 ps) apart, across the two around the decision point. That
step is some twenty times the width of the window that the static
synchroniser below still left open, so it stepped over it.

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

## Fix

The first flop now takes clear itself as d. While clear is high, its master
is then set in both phases of aux_n: the open master passes the high d, and
the closed one holds ma high through its keeper, which agrees with mb. A
release while aux_n is high changes nothing until the next rising edge, and
only a release just before a rising edge leaves the master to resolve, with
nearly a period before the second flop samples sync_1. cg_sync_flop is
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

## What was not changed

The ring itself still cannot leave a state with both pairs equal. Any path
that restores a pair from one member of the other pair gives one flop a d
whose falling edge is the late one of that pair. Its x then rises late in the
precharge, which moved the first pulse by up to 8 ps at ss_cold in an early
cut (clock_gen-fixes.md), and the least phase gap at ff_hot keeps only 0.1 ps
over its 20 ps row. The fix therefore removes the late release instead.

## Effect on the other benches

The frontend, mismatch, model, loopstep and phases decks release clear 15 ns
into the run, about 45 ps into the clock period in the release bench's
terms. The first flop taking clear as d moved the decision point from about
815, 830 and 760 ps into the period to about 490, 415 and 508 ps at tt,
ss_cold and ff_hot (the coarse releases of the release bench on 313123b and
on 6fbd501), so that instant is taken at the same edge as before and
those benches start the divider in the same period. `signoff sim` of the
phases bench at tt, ss_cold and ff_hot on 6fbd501 gives the least phase
gap 20.12 ps at ff_hot and the swing gaps 8.14 and 10.53 ps, as in the CI run
of c3e51dd, and `signoff sim` of pdcurrent gives 1.58 uA at ff_hot against
1.60 uA there.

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
