# notchrx datasheet

notchrx is a 433.92 MHz quadrature charge-sampling receiver front end for
SKY130, meant as a hard macro in a tire-pressure and keyless-entry receiver. It
takes the 50-ohm antenna port and delivers discrete-time I/Q samples at
216.96 MS/s to an ADC. A common-gate LNTA turns the pin voltage into a current
on the node iout, and a switched capacitor array integrates that current over
eight taps of 576.1 ps with the coefficients [+1, 0, -1, 0] on I and
[0, +1, 0, -1] on Q. This complex sinc filter puts the passband at the LO,
433.92 MHz, and a notch every 216.96 MHz from it, so the first notch above the
band falls on 650.88 MHz. Two banks of capacitors alternate: while one
integrates, the other is held for the ADC and then discharged. Source
followers carry the eight held voltages to the output pins.

```
             pad 0.5 pF, off-chip choke (Q 30)
rf_in ───┬─────► lnta ──iout──► sampler ──8 held nodes──► readout x8 ──► out_* (0.5 pF ADC each)
         │        ▲ cm loop       ▲    ▲ vcm, lift
ck_p/n ──┴─► clock_gen ── phases, bank gates, hold, lift, discharge
                  ▲
clk16, pd ─► sequencer ── bias_en, clear ──► bias ── vbn, vbp ──► lnta, readout, vcm_buffer
                  └── ready
```

The LNTA's own 1/gm sets the input match, and a common-mode loop keeps the DC
current into the sampler near zero. A constant-gm reference biases the LNTA,
the readout followers and the vcm buffer. Its resistor is a pair of MIM
capacitors switched at 108.48 MHz, a division of the clock input, so the
LNTA's Gm follows f Cr and the conversion gain follows the ratio of two MIM
capacitors rather than a poly resistor. Without the clock the reference is
held off. The vcm buffer holds the common-mode level of the array. The clock generator divides the 867.84 MHz clock
into four 25% phases and the bank windows. A small wake-up sequencer, clocked
at 16 MHz, orders the bias, the release of the array and the ready flag.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | in | Antenna port. Its DC path to ground is the off-chip choke. |
| ck_p, ck_n | in | 867.84 MHz differential clock, CMOS levels |
| clk16 | in | 16 MHz sequencer clock, CMOS levels |
| pd | in | Power-down, active high, asynchronous. Must be high while the supply ramps. |
| ready | out | High from the end of the wake-up while the clock runs. A short clock stop does not drop it (see Wake-up and power-down). |
| bank | out | 108.48 MHz square wave. A falling edge times bank A's outputs, a rising edge bank B's. |
| out_ia_p, out_ia_n, out_qa_p, out_qa_n | out | Held I and Q voltages of bank A |
| out_ib_p, out_ib_n, out_qb_p, out_qb_n | out | Held I and Q voltages of bank B |
| vdd, vss | supply | Core supply and ground |

## Operating conditions

| Quantity | Condition |
|---|---|
| Supply (vdd) | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| ck_p, ck_n | 867.84 MHz, complementary, swinging 0 to vdd. The testbenches drive each through 50 ohm with 80 ps edges. |
| clk16 | 16 MHz, 0 to vdd. The testbenches drive it through a sky130_fd_sc_hd__buf_2 from 1 ns source edges. Slower edges add to the power-down current, because clk16 still clocks the sequencer's pd synchroniser and clock gate in power-down. |
| Antenna port | 50-ohm source with a 0.5 pF pad. The choke must give rf_in a DC path to ground. The testbenches use 200 nH with the series resistance of a Q of 30 at 433.92 MHz (18.2 ohm, also at DC). |
| Input level | -60 dBm nominal, up to -28 dBm, as the available power of the 50-ohm source |
| ADC load | 0.5 pF on each of the eight outputs |
| bank | At most 50 fF (one gate or buffer input). Buffer a larger load. |

The results are given at three corners of process, supply, temperature and
passives. The PDK's resistor and capacitor corners move together.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |

## Wake-up and power-down

pd is asynchronous. While it is high every bias current is off, the clock input
is gated, the vcm divider is open and the sequencer's own clock is stopped. The
sequencer releases the front end in a fixed order on rising edges of clk16
(62.5 ns). The counts below are the constants of rtl/sequencer.sv (BIAS_WAIT 4,
READY_WAIT 4).

| Step | clk16 cycles | Time |
|---|---|---|
| pd falls, two-flop synchroniser, bias_en rises | 1 to 2 | 62.5 to 125 ns |
| the sequencer sees the RF clock on ck_mon | 2 to 4 after bias_en | 125 to 250 ns |
| bias, vcm and the LNTA settle while clear holds the array, then clear is released | 4 (BIAS_WAIT) after the clock is seen | 250 ns |
| the common-mode loop trims, then ready rises | 4 (READY_WAIT) after clear | 250 ns |
| pd falling to ready | 12 to 14 | 750 to 875 ns |

While clear is asserted the dividers are held, every discharge switch is on and
the LNTA biases itself as a diode. Clear may be released at any phase of the
867.84 MHz clock. Four static flops in a chain on rising ck_n edges
resynchronise the release. The first takes clear as its data, so while clear is
high it is set in both phases of the clock, and it takes the release only at an
edge. A release just before that edge leaves the first flop to resolve from a
small imbalance, slowly at ss_cold, and each further flop gives it another
clock period. The dividers leave clear a fixed delay after the last flop's
edge, so the first window starts on phase 0 of bank A. The rows release_start
and release_lead in the results hold this over 122 releases: 64 spread across
one clock period and 58 single releases that close in on the synchroniser's
decision point, the last 0.0075 fs apart. Like every synchroniser it keeps a
window of release instants after which it fails, and release_start counts the
bench's releases that fall in it.

The bias is a switched-capacitor circuit clocked from the RF clock, so it can
only settle while ck_p and ck_n run. The clock generator sends ck divided by 16
to the sequencer (ck_mon), which divides it by eight more, so it sees an edge
every 73.7 ns, and counts the clock as running while an edge has come within
the last four clk16 cycles. The BIAS_WAIT count advances only on cycles in
which the clock is seen as running, so the bias gets at least 0.39 us of
running clock before clear is released, also when the clock starts after pd
falls. If ck_p and ck_n stop, ready falls and clear is asserted again seven to
eight clk16 cycles after the last divided edge, which is 0.36 to 0.5 us after
the clock stops. A stop shorter than that does not drop ready, although the
bias is held off during it, so the samples are not valid from the stop until
the bias has settled again after the clock returns. Once the clock is back,
the count starts again from zero, and clear is released BIAS_WAIT clk16 cycles
after the sequencer sees the clock again, with ready READY_WAIT cycles later,
as at wake-up. Raising pd drops bias_en and ready and asserts
clear at once, without waiting for clk16.

These times follow from the RTL. The sequencer's own testbench
(tb/sequencer_tb.sv, rows sequencer_bench and sequencer_reset in the results)
checks the sequence against a reference model and prints the times it
measures. On rtl/sequencer.sv and its gate netlist (`make sequencer-bench` on
the commit of the results run) it gave 750 to 875 ns from pd falling to ready
in twelve wake-ups with the clock running, and 430.7 to 487.1 ns from the RF
clock's start or return to the release of clear in fourteen cases.

## Reading the outputs

The bank port tells the ADC when to sample. A falling edge of bank means that
bank A's outputs (out_ia_p to out_qa_n) are valid, and a rising edge means the
same for bank B. Each edge leads the end of its bank's hold by one tap
(576.1 ps), and the outputs should be sampled 0.35 ns after the edge. The
testbenches read them exactly there. Each bank delivers one complex sample
every 9.219 ns, so the two banks together give 216.96 MS/s.

From each sample we form I and Q of the bank being read, for bank A
I = out_ia_p - out_ia_n and Q = out_qa_p - out_qa_n. Q samples a quarter LO period after I, so the complex
output is taken as I - jQ. A tone above the LO then appears at a positive
frequency. For example, 437.31 MHz lands at +3.39 MHz.

Gain is the RMS of the magnitude of I - jQ over one beat of 64 samples (295 ns),
after each output's own mean is removed, divided by the amplitude of the tone at
the rf_in pin. The pin voltage is used, not the source's, so the figure does
not depend on the match. With 26 dB of gain, a 1 mV tone at the pin gives about
20 mV of I - jQ. Rejection is the gain at 437.31 MHz (-60 dBm) over the gain at
654.27 MHz (-40 dBm), which aliases to the same bin. Compression is the gain at
-28 dBm less the gain at -60 dBm, so it is negative when the front end
compresses.

## Results

Every figure below is untrimmed, because nothing in notchrx is trimmed. The
mismatch rows give the range over six fixed-seed samples. A row that covers
supply and temperature sweeps gives the range over the sweep at each corner. A
cell is empty where the row is not run at that corner.

The status is signoff's own. A row is met or missed against its limit, a row
without a limit is measured, and a row whose bench is not built yet is not
measured. A stretch row is printed but gates nothing. Rows that are missed or
not measured stand in signoff/pending with their reasons. The crossings that
swap the passives against the process run outside CI, and their results are in
doc/notes/crossings.md.

The Source column says which netlist made each figure.

| Source | Netlist |
|---|---|
| schematic | every cell from its xschem schematic (and the synthesised sequencer) |
| schematic, extracted sampler | the sampler extracted from its layout (capacitance only), every other cell from its schematic |
| extracted layout | the sampler alone, extracted from its layout |
| drawn layout | measured on the GDS |
| model | the real-number model, with the parameters that its bench characterised at that corner |
| model against ... | the model's gain less the gain of the bench's own transistor beat, on the netlist named |
| RTL | the sequencer's RTL and its synthesised gate netlist in Icarus, on the kit's functional cell models |
| routed layout | the sequencer after the stock OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate |

The sequencer's rows have no corner of their own and stand in the tt column.

<!-- results begin: written by scripts/datasheet.tcl, do not edit -->

This section is written by scripts/datasheet.tcl from signoff's spec/table.md and spec/values.csv of the sign-off run of commit d048920 (2026-12-24). Every figure in it comes from that run. Edit the script, never the tables.

### Rows of the specification, notchrx

| Row | tt | ss_cold | ff_hot | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm | 26.04 | 25.54 | 25.90 | at least 22 | dB | met | schematic, extracted sampler |
| Rejection of 654.27 MHz | 30.90 | 31.26 | 30.35 | at least 25 | dB | met | schematic, extracted sampler |
| Rejection of 654.27 MHz, mismatch samples | 30.81 to 31.02 |  | 30.10 to 30.46 | at least 25 | dB | met | schematic, extracted sampler |
| Worst S11, 420 to 450 MHz | -14.38 | -13.43 | -16.64 | at most -10 | dB | met | schematic, extracted sampler |
| Gain at -28 dBm less gain at -60 dBm | -0.3075 | -0.3340 | -0.2714 | at least -1, at most 1 | dB | met | schematic, extracted sampler |
| Wake-up, pd falling to ready with bias settled | 0.8124 | 0.8128 | 0.8123 | at most 1 | us | met | schematic, extracted sampler |
| Supply current in power-down, clocks running | 0.5903 | 0.4768 | 1.610 | at most 10 | uA | met | schematic, extracted sampler |
| Active power | 8.102 |  |  | at most 15 | mW | met | schematic, extracted sampler |
| Passband gain, whole front end at typical | 26.04 |  |  | at least 22 | dB | met | schematic, extracted sampler |
| Notch rejection, whole front end at typical | 30.90 |  |  | at least 25 | dB | met | schematic, extracted sampler |
| Bias start-up after a slow supply ramp | 0.2257 | 0.2665 | 0.2115 | at most 1 | us | met | schematic |
| Smallest phase margin, vcm buffer and LNTA loop | 69.66 | 69.56 | 70.38 | at least 60 | deg | met | schematic, extracted sampler |
| Model gain less transistor gain | 0.1350 | 0.1314 | 0.1715 | at least -1, at most 1 | dB | met | model against schematic, extracted sampler |
| Sequencer bench failures | 0 |  |  | at most 0 |  | met | RTL |
| Sequencer outputs unknown after reset | 0 |  |  | at most 0 |  | met | RTL |
| Sequencer setup slack, 5% derate | 16.27 |  |  | at least 0 | ns | met | routed layout |
| Sequencer hold slack, 5% derate | 0.1930 |  |  | at least 0 | ns | met | routed layout |
| Sequencer routing and DRC violations | 0 |  |  | at most 0 |  | met | routed layout |
| DSB noise figure, estimate from .noise plus kT/C | 7.603 | 7.091 | 8.225 | at most 10 | dB | met (stretch) | schematic |
| IIP3, tones at 440 and 445 MHz | -10.55 | -12.15 | -9.078 | at least -18 | dBm | met (stretch) | model |
| Gain formula less transistor gain | 2.134 | 2.025 | 2.471 | no limit | dB | measured (stretch) | schematic, extracted sampler |
| Readout headroom at -28 dBm | 249.0 | 82.85 | 403.9 | at least 0 | mV | met (stretch) | schematic, extracted sampler |

### Rows of the project, notchrx

| Row | tt | ss_cold | ff_hot | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Releases of clear, 64 across one clock period in one run and 58 in runs of their own that close in on the synchroniser's decision point by seven ninefold subdivisions, the last 0.0075 fs apart, after which the integration phases do not start on phase 0 of bank A or bank does not toggle | 0 | 0 | 0 | at most 0 | releases | met | schematic, extracted sampler |
| The same count at ss, 1.62 V, 125 C |  | 0 |  | at most 0 | releases | met | schematic, extracted sampler |
| Span of the phases of the releases counted in release_start, 0 for one or none | 0 | 0 | 0 | no limit | ps | measured (stretch) | schematic, extracted sampler |
| The same span at ss, 1.62 V, 125 C |  | 0 |  | no limit | ps | measured (stretch) | schematic, extracted sampler |
| Latest fall of the second synchroniser flop's output after the rise of sync_clock that clocks it, over every release | 25.61 | 607.7 | 20.15 | no limit | ps | measured (stretch) | schematic, extracted sampler |
| The same fall at ss, 1.62 V, 125 C |  | 300.7 |  | no limit | ps | measured (stretch) | schematic, extracted sampler |
| Least lead of the divider's hold on the rise of clock_p that ends its low phase, the edge on which the A pair leaves clear, over every release | 299.3 | 176.8 | 353.8 | at least 150 | ps | met | schematic, extracted sampler |
| The same lead at ss, 1.62 V, 125 C |  | 183.2 |  | at least 150 | ps | met | schematic, extracted sampler |
| Least lag of the divider's hold after the fall of clock_p that starts its low phase, when the reset flops of the A pair have ended their evaluation | 237.2 | 338.4 | 187.4 | no limit | ps | measured (stretch) | schematic, extracted sampler |
| DC current into the sampler after ready | 5.300 | 5.374 | 5.434 | at least -20, at most 20 | uA | met | schematic, extracted sampler |
| Lead of a bank edge over its hold end | 637.7 | 667.0 | 627.3 | at least 350 | ps | met | schematic, extracted sampler |
| Active power, every corner | 8.102 | 5.974 | 10.91 | at most 15 | mW | met | schematic, extracted sampler |
| Least output margin over its sink's Vdsat, every beat | 249.0 | 82.85 | 403.9 | at least 0 | mV | met | schematic, extracted sampler |
| Held common-mode drift over a beat | 4.596 | 14.60 | 4.646 | at most 20 | mV | met | schematic, extracted sampler |
| Least output margin, mismatch samples | 344.9 to 359.1 | 180.1 to 193.8 | 502.8 to 516.0 | at least 0 | mV | met | schematic, extracted sampler |
| Conversion gain, mismatch samples | 25.56 to 26.49 | 25.00 to 26.00 | 25.48 to 26.33 | at least 22 | dB | met | schematic, extracted sampler |
| Held common-mode drift, mismatch samples | 3.803 to 4.301 | 2.861 to 3.389 | 4.447 to 5.091 | at most 20 | mV | met | schematic, extracted sampler |
| Least gap between integration phases | 49.51 | 92.44 | 20.14 | at least 0 | ps | met | schematic, extracted sampler |
| Shift of the wake-up final values over the last two spans | 0.04027 | 0.04793 | 0.01387 | at most 0.5 | % | met | schematic, extracted sampler |
| Held common mode at ready less its final value | -0.09316 | 0.01318 | 0.03323 | at least -20, at most 20 | mV | met | schematic, extracted sampler |
| Active power in every mismatch sample at ff_hot (review N7) |  |  | 10.50 to 11.25 | at most 15 | mW | met | schematic, extracted sampler |
| LNTA short-circuit Gm | 28.37 | 29.83 | 25.55 | at least 23 | mS | met | schematic, extracted sampler |
| LNTA output resistance at 108.48 MHz | 79.19 | 118.9 | 42.07 | at least 20 | kohm | met | schematic, extracted sampler |
| Least Vds over Vdsat on iout (MC, ML2) | 215.7 | 214.8 | 204.2 | at least 100 | mV | met | schematic, extracted sampler |
| Worst S11, 1.62 to 1.98 V, -40 to 125 C |  | -14.45 to -11.76 | -19.01 to -16.05 | at most -10 | dB | met | schematic, extracted sampler |
| Smallest phase margin, 1.62 to 1.98 V, -40 to 125 C |  | 67.67 to 69.56 | 69.18 to 71.54 | at least 60 | deg | met | schematic, extracted sampler |
| Bias start-up, 1.62 to 1.98 V, -40 to 125 C |  | 0.2277 to 0.2851 | 0.1935 to 0.2346 | at most 1 | us | met | schematic |
| Bias supply current in power-down, from an operating point sought at the running levels and 200 ns after en falls from a running bias with the clock gated (bench bias_off), a tenth of the power-down row | 47.81 | 5.501 | 138.8 | at most 1000 | nA | met | schematic |
| LNTA output resistance at 1.62 V |  | 9.258 | 20.17 | at least 20 | kohm | missed | schematic, extracted sampler |
| Least Vds over Vdsat on iout at 1.62 V |  | 34.05 | 136.3 | at least 100 | mV | missed | schematic, extracted sampler |
| Least Vds over Vdsat of the NMOS cascode MC over the -28 dBm beat while a switch conducts, which falls at iout's lowest point (review N8) | 38.64 | 13.16 | 42.14 | at least 0 | mV | met | schematic, extracted sampler |
| Least Vds over Vdsat of the load cascode ML2 over the -28 dBm beat while a switch conducts, which falls at iout's highest point (review N8) | 99.33 | 1.344 | 29.59 | at least 0 | mV | met | schematic, extracted sampler |
| MC's least drain current over the -28 dBm beat while a switch conducts, as a share of its current before the beat (review N8) | 31.28 | 23.07 | 41.80 | at least 25 | % | missed | schematic, extracted sampler |
| Integration switch's Vgs less its threshold with the gate at the phase high level and the source at iout's highest point while it conducts under the -28 dBm beat; 343 mV gives the 300 ohm budget at ss_cold (reviews N8, R4) | 223.3 | -107.7 | 561.6 | at least 343 | mV | missed | schematic, extracted sampler |
| Integration switch's Ron with the gate at the phase high level and the source at iout's highest point while it conducts under the -28 dBm beat, from a copy's operating point (reviews N8, R4) | 574.3 | 40203 | 340.6 | at most 300 | ohm | missed | schematic, extracted sampler |
| Least Vds over Vdsat of MC in the phase handovers of the -28 dBm beat, where no switch conducts | -18.55 | -44.21 | -1.359 | no limit | mV | measured (stretch) | schematic, extracted sampler |
| Least Vds over Vdsat of ML2 in the phase handovers of the -28 dBm beat, where no switch conducts | 94.71 | 1.483 | 8.767 | no limit | mV | measured (stretch) | schematic, extracted sampler |
| Least Vds over Vdsat of MC over the -28 dBm segment while a switch conducts, in every mismatch sample (review N8) | 16.97 to 71.36 | -14.00 to 13.62 | 16.70 to 56.84 | at least 0 | mV | missed | schematic, extracted sampler |
| Least Vds over Vdsat of ML2 over the -28 dBm segment while a switch conducts, in every mismatch sample (review N8) | 109.1 to 145.8 | -3.301 to 52.33 | 32.53 to 62.73 | at least 0 | mV | missed | schematic, extracted sampler |
| MC's least drain current over the -28 dBm segment while a switch conducts, as a share of its current before it, in every mismatch sample (review N8) | 29.08 to 33.06 | 20.33 to 25.14 | 40.27 to 43.18 | at least 25 | % | missed | schematic, extracted sampler |
| Least gap between consecutive integration phases at vcm plus the switch's threshold (review N4) | 49.51 | 92.44 | 20.14 | at least 20 | ps | met | schematic, extracted sampler |
| Least gap between consecutive integration phases with the switch's source at iout's lowest and highest points under the -28 dBm beat (review N4) | 34.52 | 68.89 | 8.118 | at least 20 | ps | missed | schematic, extracted sampler |
| Least phase gap at the swing's ends at ss, 1.62 V, 125 C (review N4) |  | 56.92 |  | at least 20 | ps | met | schematic, extracted sampler |
| Least phase gap at the swing's ends at ff, 1.62 V, 125 C (review N4) |  |  | 32.46 | at least 20 | ps | met | schematic, extracted sampler |
| Least phase gap at the swing's ends at ff, 1.98 V, -40 C (review N4) |  |  | 10.49 | at least 20 | ps | missed | schematic, extracted sampler |
| Core current of the averaged bias at DC against the switched bias's settled mean with the clock running (review N6) | 0.05261 | -0.6117 | 0.1354 | at least -1, at most 1 | % | met | schematic, extracted sampler |
| Peaking of vbn's response to a current into degen, the constant-gm loop closed with its reservoir | 0 | 0 | 0 | at most 1 | dB | met | schematic, extracted sampler |

### Rows of the specification, sampler

| Row | tt | ss_cold | ff_hot | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Rejection of 654.27 MHz, sampler alone | 32.82 | 33.01 | 32.35 | at least 25 | dB | met | extracted layout |

### Figures without a corner

| Row | Value | Limit | Unit | Status | Source |
|---|---|---|---|---|---|
| Area of the drawn sampler | 35742 | no limit | um2 | measured (stretch) | drawn layout |

### Spreads

The greatest value less the least, from the same rows.

| Row | Over | Spread | Unit |
|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm | tt, ss_cold, ff_hot | 0.4938 | dB |
| Conversion gain, mismatch samples | 6 samples at tt | 0.9359 | dB |
| Conversion gain, mismatch samples | 6 samples at ss_cold | 1.009 | dB |
| Conversion gain, mismatch samples | 6 samples at ff_hot | 0.8482 | dB |

<!-- results end -->

## Response and compression

![Passband and notch response](response.png)

The curve is the model's response (`make model-response`), from the passband
at 433.92 MHz through the notch at 650.88 MHz. The points are transistor
figures of the sign-off run named in the plot's title, at each corner: the gain
at 437.31 MHz and the gain at 654.27 MHz (the gain less the rejection). The
model takes its parameters from its bench's run at tt. Its Gm is the one
measured at the carrier, so the LNTA's own roll-off away from 434 MHz is not in
the curve. The model reads 0.1 to 0.2 dB above the transistors at 437.31 MHz
(the model agreement row). Near 654.27 MHz the curve moves by about 1.6 dB in
each 1.7 MHz step, so a point there is a sensitive comparison.

Two points step off the curve, at 325.44 and 542.40 MHz, 108.48 MHz from the
LO. There the tone sits at the Nyquist frequency of the 216.96 MS/s output,
where it and its small I/Q image fall on the same frequency and add with a
phase that depends on where the record starts. That reading of the two points
is ours and was not checked by a run of its own.

![Compression at -28 dBm](compression.png)

The curve is the model's gain against input power (`make model-compression`).
The points are the transistor gain at -60 dBm and at -28 dBm (the gain plus
the compression) at each corner, from the same run.

## Area

Only the sampler is drawn so far. Its layout (layout/sampler.tcl) measures
230.16 by 155.29 um, 35,742 um2 (drawn layout, the area row of the results
table), and holds the 32 unit MIM capacitors of both
banks in a common-centroid array with a ring of dummies, and the integration
and discharge switches.

![Sampler layout](sampler_layout.png)

The LNTA, bias, vcm buffer, clock generator, readout followers and sequencer
are not drawn, so the area of the whole macro is not known yet.

## Power

Active power is specified at typical (tt, 1.8 V, 27 C) with both clocks
running and the front end receiving, and a row of the project holds the same
figure at every corner. It is highest at ff_hot, 10.74 mW against the 15 mW
limit in the run of the results section, and at most 11.08 mW in six
mismatch samples there. It is the power drawn from vdd by
the analog front end, clock generator included. The clock sources and the
testbench's own buffers are not counted. The sequencer is not part of that
testbench, so its own power, a few flip-flops at 16 MHz, is not included
either. The power-down current is measured on the whole macro with pd high and
both clocks still running, at every corner. Both figures are in the results
table.
