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

The figures come from one run, CI on a clean clone of commit 5ca84eb,
2026-12-21 (`make test`, that is `signoff run` on signoff/notchrx.toml and
signoff/sampler.toml), unless a row names another run. The frontend, mismatch
and phases benches and the array bench simulate the sampler extracted from its
layout (capacitance only); every other cell, and the LNTA, bias and power-down
benches, use the schematics. Its verdict was SIGNOFF FAIL for
signoff/notchrx.toml. Two mismatch samples at ff_hot were refused by the
measurement's pin-level check, which has since been mended
(doc/notes/source-level-check.md); their figures below are from `signoff sim
signoff/notchrx.toml mismatch --corner ff_hot` on commit 08aa906. The rows
held_cm_drift, mismatch_cm_drift, wakeup_final and wakeup_held_cm were missed
and now stand in `signoff/pending`. For signoff/sampler.toml the run passed
DRC, LVS, extraction and the planted layout fault, and failed its row only
because the array bench then held the undrawn clock generator, which ideal
phases have since replaced (doc/notes/sampler-layout.md).

| Row | Limit | tt | ss_cold | ff_hot | Sampler |
|---|---|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm (dB) | at least 22 | 26.41 | 23.72 | 28.10 | extracted |
| Rejection of 654.27 MHz (dB) | at least 25 | 30.72 | 31.02 | 29.39 | extracted |
| Rejection under mismatch, 6 fixed-seed samples (dB) | at least 25 | 30.51 to 30.91 | | 28.30 to 30.01 | extracted |
| Worst S11, 420 to 450 MHz (dB) | at most -10 | -13.28 | -17.15 | -11.48 | schematic |
| Compression, -28 dBm against -60 dBm (dB) | -1 to 1 | -0.34 | -0.53 | -0.45 | extracted |
| Wake-up, power-down release to ready (us) | at most 1 | 0.812 | 0.938 | 0.812 | schematic |
| Power-down current, clocks running (uA) | at most 10 | 0.58 | 0.48 | 1.55 | schematic |
| Active power (mW), held at tt | at most 15 | 8.22 | 4.89 | 14.20 | extracted |
| Bias start-up (us), gear integration, `signoff sim` on ed9e38b | at most 1 | 0.150 | 0.181 | 0.132 | |
| Smallest phase margin, vcm buffer and LNTA loop (deg) | at least 60 | 78.4 | 78.1 | 77.0 | schematic |
| Noise figure, an estimate from .noise plus kT/C (dB, stretch) | at most 10 | 7.84 | 8.20 | 7.97 | schematic |
| Gain formula less transistor gain (dB, stretch) | none | 0.65 | 3.35 | -1.03 | extracted |
| Readout headroom at -28 dBm (mV, stretch) | at least 0 | 224 | 80 | 331 | extracted |
| Sampler array rejection, ideal LNTA and phases (dB), `signoff sim` on 1170f24 | at least 25 | 32.82 | 33.01 | 32.35 | extracted |
| Core area (um2) | | 35,742 (the sampler, 230.16 by 155.29 um) | | | drawn |
| Model agreement, IIP3, sequencer bench and flow | | not built yet | | | |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LNTA short-circuit Gm (mS) | at least 23 | 29.9 | 24.3 | 34.0 |
| LNTA output resistance at 108.48 MHz (kohm) | at least 20 | 51.0 | 61.9 | 21.7 |
| Least margin over Vdsat of the devices on iout (mV) | at least 100 | 211 | 255 | 109 |
| Least output margin over its sink's Vdsat, every beat (mV) | at least 0 | 224 | 80 | 331 |
| Held common-mode drift over a beat (mV) | at most 20 | 23.1 (missed) | 48.0 (missed) | 8.4 |
| Mismatch samples: gain (dB) | at least 22 | 24.32 to 27.69 | | 26.84 to 28.74 |
| Mismatch samples: held common-mode drift (mV) | at most 20 | 7.9 to 32.6 (missed) | | 7.7 to 8.5 |
| Least gap between integration phases (ps) | at least 0 | 49.5 | 92.4 | 20.1 |
| Sampler DC current after ready (uA) | -20 to 20 | 5.8 | 5.9 | 6.2 |
| Wake-up final values, shift between the last two windows (%) | at most 0.5 | 0.21 | 1.01 (missed) | 0.06 |
| Held common mode at ready less its final value (mV) | -20 to 20 | -2.7 | 70.7 (missed) | -2.4 |
| Bank edge lead over the hold end (ps) | at least 350 | 638 | 667 | 628 |

Beside the rows: iout carries 123, 121 and 139 fF at tt, ss_cold and ff_hot,
of which the LNTA 92, 89 and 110 fF, against the 80 fF budget. The LNTA's
transconductance is its short-circuit Gm, the iout current per pin volt with
the common-mode loop in control (doc/notes/lnta-gm.md); its input conductance
is larger and is not used for gain or noise. The supply and temperature
sweeps at ss_cold and ff_hot (rows s11_crossings, stability_crossings,
startup_crossings) and the crossings outside CI are in doc/notes/crossings.md.

What stays open, each with its reason in `signoff/pending`: at ss_cold the
LNTA reaches its diode point only after clear falls, so the wake-up run's
outputs are not yet valid at ready (doc/notes/lnta-clear.md); the held common
mode drifts by more than 20 mV over the first beat at tt and ss_cold and in
some mismatch samples; iout is over its capacitance budget; the LNTA loses its
headroom at 1.62 V and 125 C with resistors low; and CI's CPU time is over its
budget. CI's ngspice runs took 473 CPU minutes, and its spec check 84 minutes of wall time on 8 cores.

## Layout

The sampler is drawn by layout/sampler.tcl, a Magic script that `make` runs
into build/layout/sampler.gds. Its 32 unit MIM capacitors (I and Q, plus and
minus, banks A and B) sit in a 4 by 8 common-centroid array inside a ring of 28
dummies, and the eight integration switches share their drains on a 25 um
iout spine that was placed first. The cell measures 230.16 by 155.29 um
(35,742 um2). signoff/sampler.toml runs its DRC, LVS and extraction, and the
array bench reads its rejection on the extracted netlist. The frontend and
mismatch benches simulate the extracted array (capacitance only); every other
cell is simulated from its schematic. `make picture` redraws the picture
below from the GDS.

![Sampler layout](doc/sampler_layout.png)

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

The crossings (each block's shortest bench at corners that swap supply,
temperature and passives against the process) run outside CI:

    make crossings

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (lnta, bias, vcm_buffer, sampler, readout, the clock generator's cells) |
| `spice/` | the levels above: clock_gen, notchrx_core, notchrx |
| `rtl/`, `syn/` | the wake-up sequencer and its synthesis onto sky130_fd_sc_hd |
| `bench/` | ngspice testbenches, one per specification row group |
| `scripts/` | measurement scripts (Tcl) and build helpers |
| `tests/` | tcltest cases; `tests/cases/` holds the inputs that the project writes, `tests/faults/` the planted faults |
| `layout/` | the sampler's Magic script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | corners and configurations for `make crossings`, kept out of CI |
| `doc/` | design review, design notes |
