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

RESULTS_TABLE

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
on every configuration in `signoff/`, prints the time of every ngspice run and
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
