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

The figures come from one run, CI on a clean clone of commit d048920,
2026-12-24 (`make test`, that is `signoff run` on signoff/notchrx.toml and
signoff/sampler.toml), unless a row names another run. signoff/notchrx.toml
ended SIGNOFF OPEN, with every failure on the pending list, and signoff/sampler.toml ended SIGNOFF PASS. The
datasheet's results section (doc/datasheet.md) holds every row at every corner,
written from the same run by scripts/datasheet.tcl, with the netlist behind
each figure. Every bench that holds the sampler simulates its extraction
(capacitance only), and every other cell is simulated from its schematic.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm (dB) | at least 22 | 26.04 | 25.54 | 25.90 |
| Rejection of 654.27 MHz (dB) | at least 25 | 30.90 | 31.26 | 30.35 |
| Rejection under mismatch, 6 fixed-seed samples (dB) | at least 25 | 30.81 to 31.02 | | 30.10 to 30.46 |
| Worst S11, 420 to 450 MHz (dB) | at most -10 | -14.38 | -13.43 | -16.64 |
| Compression, -28 dBm against -60 dBm (dB) | -1 to 1 | -0.31 | -0.33 | -0.27 |
| Wake-up, power-down release to ready (us) | at most 1 | 0.812 | 0.813 | 0.812 |
| Power-down current, clocks running (uA) | at most 10 | 0.59 | 0.48 | 1.61 |
| Active power (mW), held at tt by the specification | at most 15 | 8.10 | 5.97 | 10.91 |
| Readout headroom over the sinks' Vdsat (mV) | at least 0 | 249.0 | 82.9 | 403.9 |
| Model gain less transistor gain (dB) | -1 to 1 | 0.14 | 0.13 | 0.17 |
| IIP3, 440 and 445 MHz, on the model (dBm, stretch) | at least -18 | -10.6 | -12.2 | -9.1 |
| Noise figure, an estimate from .noise plus kT/C (dB, stretch) | at most 10 | 7.60 | 7.09 | 8.23 |
| Sampler array rejection, ideal LNTA and phases (dB) | at least 25 | 32.82 | 33.01 | 32.35 |
| Releases of clear, 64 across one clock period and 58 single releases around the synchroniser's decision point down to 0.0075 fs, after which the divider does not start | 0 | 0 | 0 (also 0 at ss, 1.62 V, 125 C) | 0 |
| Lead of the divider's release on its first clock edge, least over those releases (ps) | at least 150 | 299.3 | 176.8 (183.2 at ss, 1.62 V, 125 C) | 353.8 |
| Sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | | |
| Sequencer slack at the slow and fast corners, 5% derate (ns) | at least 0 | setup 16.27, hold 0.193 | | |

The bias is a constant-gm core whose resistor is a pair of MIM capacitors
switched at 108.48 MHz, so the LNTA's Gm follows f Cr and the gain the ratio
of two MIM capacitors. Against the poly-resistor bias of the CI run of
0094b4e, the design aims of the change stand as follows, from the same run
except where named:

| Aim | Before | Now |
|---|---|---|
| Gain spread over the three corners, at most 1.5 dB | 4.4 dB | 0.49 dB |
| Gain spread over six mismatch samples at tt, at most 1 dB | 3.1 dB | 0.94 dB (25.56 to 26.49 dB) |
| Gain in every mismatch sample at ss_cold, at least 22 dB | not run | 25.00 to 26.00 dB |
| LNTA Gm within 23 to 32 mS at every corner and crossing | 24.4 to 36.6 mS | 25.55 to 29.83 mS at the corners; 22.35 to 33.21 mS over the supply and temperature crossings, so missed at three of them (doc/notes/lnta-gm-ff.md, `signoff sim signoff/notchrx.toml s11` on 7a59621) |
| S11 at most -11 dB at every corner and crossing | -10.42 dB | -13.43 dB at the corners, -11.76 dB over the crossings in CI, -11.04 dB over the crossings of `make crossings` on 2318354 |
| Active power at ff_hot at most 13.5 mW | 14.71 mW | 10.91 mW, and at most 11.25 mW in six mismatch samples |
| Phase gap at least 20 ps | 20.1 ps | 20.1 ps at vcm plus threshold; 8.1 ps at ff_hot with the switch's source at iout's lowest point, missed (doc/notes/phase-gap-swing.md) |

Every specification row holds at every corner, in the mismatch run and with
the array extracted. Against the CI run of 0094b4e every specification row
kept or gained margin at its worst corner except two: the readout headroom at
ss_cold fell from 107 to 82.9 mV, because the switched-capacitor bias runs the
readout's followers harder there (Cr is high at ss_cold), and the power-down
current at ff_hot rose from 1.53 to 1.61 uA: 0.02 uA came with the static clear
synchroniser's two flops (CI run of 6fbd501, 1.58 uA) and 0.03 uA more with its
two further flops and their clock buffer. The noise figure estimate at ff_hot
rose from 7.87 to 8.23 dB.

The clock generator releases its divider from a chain of four static flops on
ck_n, the first of which takes clear as its data and so decides only at a clock
edge. At ss_cold a flop resolves with a time constant of 70 to 85 ps, and with
two flops a release of clear within a few femtoseconds of the decision point
left the divider stuck; each further flop cut the window of such releases by
about 3.5 decades (doc/notes/clear-release.md). The flops take their clock from
aux_n through two inverters of their own, so that aux_n drives one inverter and
the clock inputs keep the sizes they had with two flops. The release bench runs 64
releases across one clock period and 58 single releases that close in on the
decision point to 0.0075 fs. The front end's benches release clear at a fixed
instant, two clock periods before 15 ns, so that the divider starts on the same
ck_p edge as with the two-flop synchroniser. The rows on the -28 dBm beat's
extremes depend on the RF phase at which the windows fall: from the dynamic
synchroniser before 9d49597 to the static one, which started the divider one
period earlier at ss_cold, ML2's least margin at ss_cold went from 14.0 to
1.9 mV, MC's from 7.4 to 12.4 mV, and held_cm_drift there from 19.97 to
14.65 mV (`signoff sim` of the frontend on 72dd66f and c3e51dd). No run over
the RF phase has been made.

The model agrees with the transistors within 0.22 dB at every corner. It is a
real-number SystemVerilog model (model/) whose parameters the model bench
characterises at each corner (doc/notes/model.md). All six planted faults
were caught: two in the LNTA's schematic, two in the bias (the switched
capacitor's discharge phase and the power-down clamps), one in the sampler's
layout script and one in the sequencer's RTL.

What stays open, each with its reason, best figure and attempts in
`signoff/pending`: the LNTA's output resistance and headroom at ss, 1.62 V,
125 C with the passives high (9.26 kohm and 34 mV against 20 kohm and
100 mV), now the worst case because Gm follows Cr; the LNTA's cascode and
the integration switch under the -28 dBm swing at ss_cold (MC's least current
23.06% against 25%, and the switch's overdrive at iout's highest point, which
comes in the tail of each handover between phases); the phase gap at iout's
lowest point at the fast corners (8.1 and 10.5 ps against 20 ps); iout over
its capacitance budget (117.6 to 121.4 fF against 80 fF); the LNTA's layout;
and CI's time, 586.5 CPU minutes of ngspice and 5474 s of wall time on
8 cores in this run, against 200 CPU minutes and 45 minutes. `make
crossings` on 2318354 also shows the LNTA's rows missed where the passives
are swapped against the process (doc/notes/crossings.md).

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
