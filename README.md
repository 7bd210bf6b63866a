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

The datasheet for integrators, with the ports, the wake-up sequence, the output
timing and a results table written from a sign-off run, is doc/datasheet.md.

## Results

The figures come from one run, CI on a clean clone of commit 8578409,
2026-12-22 (`make test`, that is `signoff run` on signoff/notchrx.toml and
signoff/sampler.toml), unless a row names another run. The frontend, mismatch
and phases benches and the array bench simulate the sampler extracted from its
layout (capacitance only); every other cell, and the LNTA, bias and power-down
benches, use the schematics. signoff/notchrx.toml ended SIGNOFF OPEN, with
every failure on the pending list, and signoff/sampler.toml ended SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_hot | Sampler |
|---|---|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm (dB) | at least 22 | 26.46 | 23.83 | 28.19 | extracted |
| Rejection of 654.27 MHz (dB) | at least 25 | 30.74 | 31.15 | 29.73 | extracted |
| Rejection under mismatch, 6 fixed-seed samples (dB) | at least 25 | 30.64 to 30.90 | | 29.29 to 30.20 | extracted |
| Worst S11, 420 to 450 MHz (dB) | at most -10 | -13.25 | -17.08 | -11.49 | schematic |
| Compression, -28 dBm against -60 dBm (dB) | -1 to 1 | -0.34 | -0.52 | -0.44 | extracted |
| Wake-up, power-down release to ready (us) | at most 1 | 0.812 | 0.813 | 0.812 | schematic |
| Power-down current, clocks running (uA) | at most 10 | 0.59 | 0.47 | 1.53 | schematic |
| Active power (mW), held at tt | at most 15 | 8.55 | 5.09 | 14.71 | extracted |
| Bias start-up (us), gear integration | at most 1 | 0.150 | 0.181 | 0.132 | |
| Smallest phase margin, vcm buffer and LNTA loop (deg) | at least 60 | 69.5 | 68.5 | 70.3 | schematic |
| Noise figure, an estimate from .noise plus kT/C (dB, stretch) | at most 10 | 7.72 | 8.03 | 7.87 | schematic |
| Gain formula less transistor gain (dB, stretch) | none | 0.60 | 3.23 | -1.12 | extracted |
| Readout headroom at -28 dBm (mV, stretch) | at least 0 | 232 | 107 | 335 | extracted |
| Sampler array rejection, ideal LNTA and phases (dB) | at least 25 | 32.82 | 33.01 | 32.35 | extracted |
| Core area (um2) | | 35,742 (the sampler, 230.16 by 155.29 um) | | | drawn |
| Model agreement, IIP3, sequencer bench and flow | | not built yet | | | |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LNTA short-circuit Gm (mS) | at least 23 | 30.0 | 24.4 | 34.1 |
| LNTA output resistance at 108.48 MHz (kohm) | at least 20 | 72.6 | 90.0 | 29.6 |
| Least margin over Vdsat of the devices on iout (mV) | at least 100 | 131 | 221 | 117 |
| LNTA at 1.62 V: Rout (kohm) and least margin on iout (mV) | 20 and 100 | | | 13.3 and 60 (missed) |
| Least output margin over its sink's Vdsat, every beat (mV) | at least 0 | 232 | 107 | 335 |
| Held common-mode drift over a beat (mV) | at most 20 | 5.0 | 15.9 | 5.0 |
| Mismatch samples: gain (dB) | at least 22 | 24.47 to 27.57 | | 27.01 to 28.84 |
| Mismatch samples: held common-mode drift (mV) | at most 20 | 3.1 to 4.0 | | 4.1 to 4.6 |
| Least gap between integration phases (ps) | at least 0 | 49.5 | 92.4 | 20.1 |
| Sampler DC current after ready (uA) | -20 to 20 | 5.1 | 5.3 | 6.5 |
| Wake-up final values, shift between the last two windows (%) | at most 0.5 | 0.03 | 0.07 | 0.005 |
| Held common mode at ready less its final value (mV) | -20 to 20 | -0.16 | 0.10 | -0.03 |
| Bank edge lead over the hold end (ps) | at least 350 | 638 | 667 | 628 |

Beside the rows: iout carries 122.5, 119.6 and 131.9 fF at tt, ss_cold and
ff_hot, of which the LNTA 91.9, 87.6 and 102.5 fF, against the 80 fF budget
(`signoff sim` of s11 on 2a7fb7c, the same LNTA). The LNTA's
transconductance is its short-circuit Gm, the iout current per pin volt with
the common-mode loop in control (doc/notes/lnta-gm.md); its input conductance
is larger and is not used for gain or noise. The supply and temperature
sweeps at ss_cold and ff_hot (rows s11_crossings, stability_crossings,
startup_crossings and the LNTA's two rows at 1.62 V) and the crossings outside
CI are in doc/notes/crossings.md.

The wake-up at ss_cold and the held common mode were mended in this run's
circuit. The LNTA's reference filter is shorted while clear is asserted, so the
stage reaches its diode point before clear falls (doc/notes/lnta-clear.md), and
the vcm buffer now recovers from the running sampler's load within about
100 ns (doc/notes/vcm-buffer-output-impedance.md). The power row keeps only
0.29 mW at ff_hot.

What stays open, each with its reason in `signoff/pending`: the LNTA's output
resistance and headroom at 1.62 V and 125 C with resistors low, where the
constant-gm bias runs it 40% harder (doc/notes/lnta-headroom-1v62.md); iout
over its capacitance budget; the crossings that CI cannot run; and CI's CPU
time, 442 CPU minutes in this run against its 200-minute budget, with 76
minutes of wall time for the spec check on 8 cores. The gain spread under
mismatch, 3.1 dB at tt against an aim of 0.5 dB, comes from the bias core's offset; eight cores in parallel bring it to
0.94 dB but do not fit the power row together with the faster vcm buffer
(doc/notes/mismatch-gain-spread.md).

## Layout

The sampler is drawn by layout/sampler.tcl, a Magic script that `make` runs
into build/layout/sampler.gds. Its 32 unit MIM capacitors (I and Q, plus and
minus, banks A and B) sit in a 4 by 8 common-centroid array inside a ring of 28
dummies, and the eight integration switches share their drains on a 25 um
iout spine that was placed first. The cell measures 230.16 by 155.29 um
(35,742 um2). signoff/sampler.toml runs its DRC, LVS and extraction, and the
array bench reads its rejection on the extracted netlist. Every bench of
signoff/notchrx.toml that holds the sampler simulates its extraction
(capacitance only), and every other cell is simulated from its schematic.
`make picture` redraws the picture below from the GDS.

![Sampler layout](doc/sampler_layout.png)

## Building and testing

The project needs the tools of its machine image: ngspice, xschem, yosys (with
read_slang), Icarus Verilog, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, Tcl with tcltest, the sky130A kit under `PDK_ROOT`, and `signoff`,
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

The crossings (each block's shortest bench at corners that swap supply,
temperature and passives against the process) run outside CI:

    make crossings

The sequencer's testbench and its routed flow also run alone, and the model's
records that are too long for CI are make targets. The response takes about
30 CPU minutes, and both start with the model bench's characterisation at tt:

    make sequencer-bench
    make flow
    make model-response model-compression

The datasheet's results section and its two plots are written from a sign-off
run, named by its commit and date:

    make datasheet RUN_COMMIT=abc1234 RUN_DATE=2026-12-22
    make plots RUN_COMMIT=abc1234

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (lnta, bias, vcm_buffer, sampler, readout, the clock generator's cells) |
| `spice/` | the levels above: clock_gen, notchrx_core, notchrx |
| `rtl/`, `syn/` | the wake-up sequencer and its synthesis onto sky130_fd_sc_hd |
| `tb/` | the sequencer's SystemVerilog testbench and reset test |
| `flow/` | the sequencer's settings and script for the stock OpenROAD flow |
| `model/` | the real-number SystemVerilog model of notchrx and its testbench |
| `bench/` | ngspice testbenches, one per specification row group |
| `scripts/` | measurement scripts (Tcl) and build helpers |
| `tests/` | tcltest cases; `tests/cases/` holds the inputs that the project writes, `tests/faults/` the planted faults |
| `layout/` | the sampler's Magic script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | corners and configurations for `make crossings`, kept out of CI |
| `doc/` | datasheet, design review, design notes, the committed plots |
