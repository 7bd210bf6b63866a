# notchrx

notchrx is a 433.92 MHz quadrature charge-sampling receiver front end, a SKY130
hard macro for tire-pressure and keyless-entry receivers. It turns the 50-ohm
antenna port into discrete-time I/Q samples at 216.96 MS/s. A common-gate LNTA
converts the pin voltage into a current, which a switched capacitor array
integrates over eight taps of 576.1 ps with the complex sinc coefficients
[+1, 0, -1, 0] on I and [0, +1, 0, -1] on Q. The passband sits at the LO,
433.92 MHz, and notches fall every 216.96 MHz from it. Two banks of capacitors
alternate: one integrates while the other is held for the ADC and discharged.
Source followers drive the held voltages into the ADC, 0.5 pF on each output.

```
             pad 0.5 pF, off-chip choke (Q 30)
rf_in ───┬─────► lnta ──iout──► sampler ──8 held nodes──► readout x8 ──► out_* (0.5 pF ADC each)
         │        ▲ cm loop       ▲    ▲ vcm, lift
ck_p/n ──┴─► clock_gen ── phases, bank gates, hold, lift, discharge
                  ▲
clk16, pd ─► sequencer ── bias_en, clear ──► bias ── vbn, vbp ──► lnta, readout, vcm_buffer
                  └── ready
```

## Results

All figures come from the schematic (no layout is drawn yet) and from one run:
CI on a clean clone of commit 718d7cf, 2026-12-21, `make test`, that is
`signoff run signoff/notchrx.toml`. Its verdict was SIGNOFF OPEN: every binding
row of the specification that has a bench is met; the project's own row
sampler_dc is missed at ss_cold, and it and the rows whose benches are not
built yet stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm (dB) | at least 22 | 23.93 | 22.39 | 24.66 |
| Rejection of 654.27 MHz (dB) | at least 25 | 28.97 | 30.87 | 25.29 |
| Rejection under mismatch, 6 fixed-seed samples at tt (dB) | at least 25 | 27.51 to 29.09 | | |
| Worst S11, 420 to 450 MHz (dB) | at most -10 | -20.07 | -26.57 | -19.85 |
| Compression, -28 dBm against -60 dBm (dB) | -1 to 1 | 0.47 | 0.32 | -0.05 |
| Wake-up, power-down release to ready (us) | at most 1 | 0.687 | 0.688 | 0.687 |
| Power-down current, clocks running (uA) | at most 10 | 0.58 | 0.48 | 1.54 |
| Active power (mW), held at tt | at most 15 | 7.05 | 4.23 | 12.01 |
| Bias start-up (us) | at most 1 | 0.097 | 0.123 | 0.085 |
| Smallest phase margin, vcm buffer and LNTA loop (deg) | at least 60 | 71.7 | 69.2 | 77.9 |
| Noise figure, an estimate from .noise plus kT/C (dB, stretch) | at most 10 | 7.67 | 8.22 | 7.57 |
| Gain formula less transistor gain (dB, stretch) | none | 3.14 | 4.68 | 2.40 |
| Readout headroom at -28 dBm (mV, stretch) | at least 0 | 240 | 187 | 360 |
| Model agreement, IIP3, sequencer bench and flow, drawn array area | | not built yet | | |
| Project's row: sampler DC current after ready (uA) | -20 to 20 | -14.0 | 32.8 (missed) | 18.3 |
| Project's row: bank edge lead over the hold end (ps) | at least 350 | 635 | 661 | 625 |

Figures beside the rows, from the same run: the LNTA's transconductance is
25.0 mS at tt; iout carries 104 fF at tt and 114 fF at ff_hot against the
80 fF budget; the bank edge leads its hold end by 625 to 698 ps, against the
576.1 ps of one tap. The open items are in `signoff/pending`.

The run's ngspice processes took 265 CPU minutes, eight side by side, and CI
took 48 minutes of wall time on 8 cores: over the 200 CPU minutes that CI is
meant to use (listed as ci_cpu_budget).

## Building and testing

The project needs the tools of its machine image: ngspice, xschem, yosys (with
read_slang), Tcl with tcltest, the sky130A kit under `PDK_ROOT`, and `signoff`,
the sign-off command that judges every figure against the specification. Only
a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list (`signoff/pending`).

Run the front end at typical and print its gain and rejection:

    make frontend

Build everything and pass the tests (the command that CI runs):

    make test

`make test` runs the Tcl measurement tests (`tests/all.tcl`), then `signoff run`
on every configuration in `signoff/`, prints the CPU time of every ngspice run and
the pending list. `.ci/run` installs what is missing, builds with `make` and
calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (lnta, bias, vcm_buffer, sampler, readout, the clock generator's cells) |
| `spice/` | the levels above: clock_gen, notchrx_core, notchrx |
| `rtl/`, `syn/` | the wake-up sequencer and its synthesis onto sky130_fd_sc_hd |
| `bench/` | ngspice testbenches, one per specification row group |
| `scripts/` | measurement scripts (Tcl) and build helpers |
| `tests/` | tcltest cases; `tests/cases/` holds the inputs that the project writes, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes |
