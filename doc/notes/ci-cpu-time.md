# CPU time of the simulation runs

CI's spec part is a set of single-threaded ngspice runs, eight side by side.
The long decks (frontend, mismatch, wakeup, pdcurrent, array) cost about one
CPU second per simulated nanosecond or more, and the clock edges, not the
tolerances, set their time points, so the simulated length is what costs.

## How CPU time is recorded

Every deck that we own ends its control block with

    shell tclsh $ROOT/scripts/cpu_time.tcl

which prints `cpu_s = ...`, the user plus system time of the ngspice process
so far. ngspice runs a `shell` command through sh, so the script walks up its
parent processes to the one named ngspice and reads its /proc stat line. The
line lands in run.log with the deck's other figures, so signoff records
cpu_s as a figure of every run (it gates nothing).

After each `signoff run`, scripts/run_signoff.sh calls scripts/cpu_report.tcl
on the configuration's folder. It lists every run folder that holds a deck,
takes the last cpu_s line of its log, and prints the total. The s11,
stability and noise decks do not print cpu_s yet. For those the report counts
the time from the deck's writing to the log's last change and marks it
"wall", which for these seconds-long runs is close enough. A run folder
without a log, or a cpu_s that is not a number, fails the report and so
`make test`.

## Measured runs

`signoff sim`, one bench and one corner at a time, on this machine while it
carried about eight runs (load average near 8), so every figure is higher than
on an idle machine. The extracted array makes every run that holds it slower
than the schematic sampler did.

| Bench | Corner | Simulated | Step | CPU (s) | Commit |
|---|---|---|---|---|---|
| frontend | tt | 1110 ns | 20 ps, trtol 20 | 1561 | c3428cc (deck) |
| frontend | tt | 1110 ns | 40 ps, trtol 40 | 1352 | 9396d4d |
| frontend | ss_cold | 1110 ns | 20 ps, trtol 20 | 1596 | c3428cc |
| frontend | ss_cold | 1110 ns | 40 ps, trtol 40 | 1073 | 9396d4d |
| mismatch, two samples | tt | 803 ns | 40 ps, trtol 40 | 1192, 1208 | 863eeaa |
| wakeup | ss_cold | 1000 ns | 50 ps, trtol 40 | 2122 | 5d4987e |
| wakeup | tt, ff_hot | 1000 ns | 50 ps, trtol 40 | 2561, 2612 | ece7c38 |
| phases | tt, ss_cold, ff_hot | 60 ns | 10 ps | 101, 104, 123 | 51f8811 |
| phases | tt, ss_cold, ff_hot | 70 ns | 5 ps | 226, 129, 194 | 5d4987e |

The coarser frontend step was dropped because it moved rejection by 0.33 dB
(frontend-time-step.md). The phases bench went from 5 ps to 10 ps, which moved
its gaps by under 0.8 ps.

## Where CI stands

CI of 718d7cf spent 265 CPU minutes: wake-up 90, mismatch 87 (six samples at
tt), frontend 62 and power-down 25. Scaling each run by its new length gives
an estimate for the present decks, before the extra cost of the extracted
array:

| Bench | Runs | Estimate (CPU min) |
|---|---|---|
| mismatch, 803 ns against 653 ns, now at tt and ff_hot | 12 | 214 |
| wakeup, 1000 ns against 800 ns | 3 | 112 |
| frontend, 1110 ns against 960 ns | 3 | 72 |
| array (sampler configuration) | 3 | 33 |
| pdcurrent | 3 | 25 |
| phases | 3 | 6 |
| startup, s11, stability, noise | 12 | 3 |
| Total | | about 465 |

That is more than twice the 200 CPU minutes that CI is meant to use. On 8
cores it comes to about an hour of wall time for the spec part, with the
wake-up run at tt (near 40 minutes alone) as the longest single run, so CI
still ends inside two hours, but not with much to spare, and on a 2-core
machine it would not.

Two thirds of the growth is the mismatch run at ff_hot, which the locked row
rejection_mismatch now needs, and the rest is the longer runs that settled
reads and final wake-up values need. The time step is already set by the clock
edges, so only the simulated length is left to cut. Once the LNTA's new
common-mode loop is in and settles in under 100 ns, the beats of the frontend
and mismatch decks can start at 115 ns rather than 190 ns (75 ns off fifteen
runs, about 7% of the total), and once vcm settles before ready the wake-up
run can end at 900 ns (about 11 CPU minutes). The held_cm_drift and
wakeup_final rows will show whether a shorter run still reads a settled
circuit.

## CI of 0094b4e

CI on a clean clone of 0094b4e, which adds the model bench and the sequencer's
bench and flow, spent 391.1 CPU minutes in the 73 ngspice runs of
signoff/notchrx.toml and 2.5 in the sampler's three, as scripts/cpu_report.tcl
printed them. The spec check took 65 minutes of wall time on 8 cores and the
whole of CI 70 minutes.

| Bench | Runs | CPU (min) |
|---|---|---|
| mismatch, tt and ff_hot | 12 | 186.9 |
| wakeup | 3 | 90.3 |
| frontend | 3 | 63.3 |
| pdcurrent | 3 | 21.2 |
| model (transistor beat, blocks, cubic) | 9 | 20.0 |
| phases | 3 | 4.1 |
| s11, stability, startup, noise | 37 | 3.0 |
| array (sampler configuration) | 3 | 2.5 |

The report counts ngspice alone. The model bench's Icarus runs (about a
minute a corner in `signoff sim`) and the OpenROAD flow (2.7 to 4.0 CPU
minutes, doc/notes/sequencer-verification.md) come on top. The CPU figures of
one deck move by up to a fifth with the machine's load, so this run's 391
minutes against 442 in the CI of 8578409 is not a saving.

Three attempts to cut the time are recorded above and in
frontend-time-step.md: trtol 20 on the frontend and mismatch decks (kept, a
third off each run), a 40 ps step with trtol 40 (dropped, because it moved
rejection by 0.33 dB) and a 10 ps step for the phases bench (kept). The
mismatch and wake-up runs hold two thirds of the total, and their lengths are
set by the settled reads that held_cm_drift and wakeup_final judge. The budget
of 200 CPU minutes stays missed.

## CI of e4a6144

CI on a clean clone of e4a6144, with the switched-capacitor bias, the mismatch
rows at ss_cold, the -28 dBm segment in the mismatch deck and the LNTA of
d1c4573, spent 408.9 CPU minutes in the 96 ngspice runs of
signoff/notchrx.toml and 1.6 in the sampler's three (scripts/cpu_report.tcl,
load 1.0, 2.4 and 5.2 at the end). The spec check took 3321 s, the planted
faults 344 s, and the whole of CI 3841 s on 8 cores.

| Bench | Runs | CPU (min) |
|---|---|---|
| mismatch, tt, ss_cold and ff_hot | 18 | 203.8 |
| frontend | 3 | 69.5 |
| wakeup | 3 | 61.0 |
| startup, with its crossings | 11 | 29.1 |
| pdcurrent | 3 | 14.7 |
| model | 9 | 11.8 |
| planted faults | 12 | 7.0 |
| bias_average | 3 | 5.7 |

The wake-up runs start only after the frontend and most mismatch runs have
been handed out, so their 20 minutes each end the spec check. The frontend
deck took 1125 s at ss_cold on the LNTA of d1c4573 against 903 s on b1c48d8
in the same kind of loaded run (`signoff sim signoff/notchrx.toml frontend
--corner ss_cold`), a fifth more, which the mismatch runs share. The 45
minutes of wall time are missed.

## CI of c3e51dd

CI on a clean clone of c3e51dd, with the release bench and the mismatch
deck's node shunt, spent 425.2 CPU minutes in the 100 ngspice runs of
signoff/notchrx.toml and 1.5 in the sampler's three (scripts/cpu_report.tcl,
load 1.1, 3.4 and 5.9 at the end). The spec check took 3250 s, the planted
faults 281 s, and the whole of CI 3706 s on 8 cores.

| Bench | Runs | CPU (min) |
|---|---|---|
| mismatch, tt, ss_cold and ff_hot | 18 | 192.6 |
| wakeup | 3 | 61.8 |
| frontend | 3 | 57.6 |
| release, tt, ss_cold, ff_hot and ss, 1.62 V, 125 C | 4 | 38.0 |
| startup, with its crossings | 11 | 31.0 |
| pdcurrent | 3 | 14.3 |
| model | 9 | 12.7 |
| planted faults | 12 | 5.8 |
| bias_average | 3 | 5.1 |

The release bench adds 38 CPU minutes, about 9.5 a run for 80 releases of
nine clock periods each. The budget of 200 CPU minutes and the 45 minutes of
wall time stay missed.

## CI of 6fbd501

CI on a clean clone of 6fbd501, with the release bench's four subdivisions
around the synchroniser's decision point, spent 584.9 CPU minutes in the 100
ngspice runs of signoff/notchrx.toml and 1.6 in the sampler's three
(scripts/cpu_report.tcl, load 1.0, 2.1 and 3.9 at the end). The spec check
took 5024 s, the planted faults 293 s, and the whole of CI 5474 s on 8 cores.

| Bench | Runs | CPU (min) |
|---|---|---|
| mismatch, tt, ss_cold and ff_hot | 18 | 241.1 |
| release, tt, ss_cold, ff_hot and ss, 1.62 V, 125 C | 4 | 115.6 |
| frontend | 3 | 73.2 |
| wakeup | 3 | 72.4 |
| startup, with its crossings | 11 | 30.6 |
| pdcurrent | 3 | 16.4 |
| model | 9 | 16.2 |
| bias_average | 3 | 6.3 |
| planted faults | 12 | 6.0 |

The release bench's 32 subdivided releases run with a 1 ps time step and
take about three quarters of its 29 minutes a run, against 9.5 minutes for
80 releases before. The mismatch, frontend and wakeup decks are the same as
in the CI run of c3e51dd and took a quarter more CPU time, with all 8 cores
busy for most of the run. The release runs were handed out late and ended
the spec check. The budget of 200 CPU minutes and the 45 minutes of wall
time stay missed.

## The release bench's single releases and CI's time limit

CI of 0181c3c did not end within CI's 7200 s. Its release bench runs, at
each of four corners, the run across the period (about 10 minutes) and then
58 single releases one after another, each a transient of 14.6 to 15.8 ns
at a 1 ps step, about a minute each with eight runs side by side: some
70 minutes a corner. signoff hands out a bench's runs in the order in which
the configuration's rows first name it, the specification's rows first, and
the release rows came after the phases rows, so in the CI run of 3bca5c6
the release runs started 53 minutes into the spec check, and had read 46 of
their 58 single releases after another 58 minutes.

A single release at a 1 ps step costs about 5 CPU s per simulated ns on
this machine alone (75 s for 15 ns at ss_cold, one thread), and 2.9 Newton
iterations a time point; reltol 1e-3 took 12% off, and a 2 ps step half,
neither kept, since the bench resolves releases 0.0075 fs apart.

Two changes shorten the chain. A single release now falls three clock
periods earlier, 1.54 ns after the start plus its phase, since clear sets
every flop from the operating point on and the clock path settles within a
period, and it keeps 9.4 ns rather than 9.8 ns: 10.7 to 11.9 ns a run in
place of 14.6 to 15.8 ns. The release rows come first among the project's
rows, so the release runs are handed out right after those of the
specification's rows.

The run across the period also ends at 816 ns now. At 818 ns it caught a
65th fall of clear, 817.4 ns from the start, and scripts/release.tcl
refuses a table whose clear falls more often than the bench releases it, so
the release runs of 3bca5c6 would have failed had they finished (read on
the tables of `signoff sim signoff/notchrx.toml release --corner ss_cold`,
made before the bench was mended).

## CI of d048920

CI on a clean clone of d048920, with the shorter single releases and the
release rows first, spent 727.8 CPU minutes in the 100 ngspice runs of
signoff/notchrx.toml and 1.4 in the sampler's three (scripts/cpu_report.tcl,
load 4.5, 4.0 and 4.8 at the end). The spec check took 6342 s, the planted
faults 284 s, and the whole of CI 6795 s on 8 cores, inside CI's 7200 s by
only 405 s.

| Bench | Runs | CPU (min) |
|---|---|---|
| mismatch, tt, ss_cold and ff_hot | 18 | 252.8 |
| release, tt, ss_cold, ff_hot and ss, 1.62 V, 125 C | 4 | 248.5 |
| wakeup | 3 | 74.8 |
| frontend | 3 | 72.5 |
| startup, with its crossings | 11 | 29.4 |
| model | 9 | 16.9 |
| pdcurrent | 3 | 15.0 |
| planted faults | 12 | 5.7 |
| phases | 6 | 5.1 |
| bias_average | 3 | 4.9 |

The release runs were handed out 42 minutes into the spec check, after the
last run of the specification's rows, against 53 minutes in the CI run of
3bca5c6. Each took 9 to 11 minutes for its run across the period and
51 minutes for its 58 single releases, about 53 s each, and they ended the
spec check. The mismatch runs at ss_cold, the crossings and the phases
runs, handed out after them, had all ended 27 minutes before.

A single release ran 10.7 to 11.9 ns from the start. After that run it
falls four clock periods earlier than the run across the period rather than
three, so the first flop decides at the first rise of its clock, half a
period after the clock's first edge: 9.5 to 10.7 ns a run. `signoff sim
signoff/notchrx.toml release --corner ss_cold` on 38297ac, two runs on an
otherwise idle machine, took 3478 and 3512 CPU s against 3688 and 3697 s in
the CI run, 6% less, and gave the same figures: no failed start in 122
releases, least leads 176.8 and 183.2 ps, sync_2 up to 612.5 and 360.6 ps
after its edge. Six scratch runs
of single releases on that CI run's ss_cold deck show what the earlier start
costs: a release 12.5 fs before the decision point found by the bench
started on time with three periods, and 12.5 fs after it a period late;
with four periods both started on time, as did one 112.5 fs before it, and
one 87.5 fs after it started a period late. The decision point so moves by
12.5 to 87.5 fs, against the 9 ps by which the bench's first two single
releases reach beyond the jump of the run across the period.

A stop at the bank's first edge (ngspice's stop when, set after each reset)
was tried and dropped: the fifth integration pulse, which a start needs,
ends up to 0.4 ns after that edge. In a `signoff sim signoff/notchrx.toml
release --corner ss_cold` run with it, stopped after 10 single releases,
scripts/release.tcl's window check read each of those 10 tables as a failed
start.
