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
on an idle machine.

| Bench | Corner | Simulated | CPU (s) | Commit |
|---|---|---|---|---|
| frontend | tt | 1110 ns | 1352 | 9396d4d |
| frontend | ss_cold | 1110 ns | 1073 | 9396d4d |
| phases | tt, ss_cold, ff_hot | 60 ns | 101, 104, 123 | 51f8811 |
