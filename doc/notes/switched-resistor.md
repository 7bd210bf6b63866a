# Switched-capacitor resistor of the bias

The constant-gm core (bias_core) no longer has a poly resistor. Its degeneration node degen goes to vss through switched_resistor: two MIM capacitors Cr in ping-pong, each connected to degen for one half of the 108.48 MHz clock and shorted to vss for the other. Each capacitor takes Cr times V(degen) out of degen once a period, so the pair is a resistor of 1/(2 f Cr), and the core's gm, the LNTA's Gm and the gain follow f Cr and Cr/Cs. spice/bias.spice puts the two cells together and clock_gen brings the clock out as ck_bias (ck/8 from the divider chain that gives ck_mon, which pd alone resets).

| Item | Value | Reason |
|---|---|---|
| Clock | ck/8, 108.48 MHz | runs while clear holds the bank dividers |
| Cr | 16 by 16 um, 522 fF at tt (589 fF at ss_cold, 459 fF at ff_hot) | averaged resistor of 7.87 kohm at tt, the value the landed core was sized for |
| Reservoir Cf on degen | 31 by 31 um, 1.94 pF | ripple against the core loop's damping |
| Switches | nfet_01v8 W 8 L 0.15, two fingers, drains on the top plates | settling and the Ron drop at ss, 1.62 V, 125 C |
| Swap gap | 100 to 200 ps (NOR latch, three gate delays) | break before make, kept short |
| Clock detector | about 100 ns without an edge | holds the core off without a clock |

## Operation

The phases come from a NOR latch: each NOR waits until the other phase's switch gates have fallen, so the two capacitors never share charge and degen is never shorted to vss. The final stage of each phase is a NAND with run, so with run low (en low, or no clock) both phases are high. That shorts degen and both capacitors to vss and gives the cell one defined state in power-down and without a clock.

A clock detector sits beside the latch. Each rising edge of ck discharges its node idle for three inverter delays, and a 0.42/20 PMOS charges it between edges. Without edges idle rises within about 100 ns, clock_ok falls, and the cell drives core_en low, which clamps the core exactly as en does. idle is preset high while en is low, so after en the core waits for the first clock edge. The PMOS of the cell are high-Vt: with regular ones the latch and the detector leaked up to 2.2 uA at ff, 1.98 V, 125 C in power-down (a scratch operating point of the cell), and with high-Vt ones the whole bias draws 9 nA there (bias_pd_na below). `signoff sim signoff/notchrx.toml pdcurrent --corner ff_hot` on 0a276c0 gives 1.54 uA for the macro, against 1.53 uA with the poly-resistor bias.

## The averaged resistor

A switched capacitor has no operating point, so the small-signal benches (s11, stability, noise, the model's block characterisation, loopstep) take bench/bias_average.spice, where a resistor stands for the switched pair. It is not 1/(2 f Cr). The charge taken per half period is set by degen at the end of the phase, but the core answers to the mean of degen. At each swap a discharged Cr joins the reservoir, degen drops by Cr/(Cf + Cr) of its value and the core current ramps it back, so with a linear ramp the mean is (2 Cf + Cr)/(2 (Cf + Cr)) of the peak:

    R_average = trim * (2 Cf + Cr) / (4 f Cr (Cf + Cr))

Both capacitors are MIM, so the ratio tracks (0.8941 at tt, 0.8936 at ss_cold, 0.8945 at ff_hot). trim is 0.9962 and covers the switch junctions on the top plates and the swap gap. With the first cut's resistor of 1/(2 f Cr) alone, the switched core carried 7.7% more current than the averaged one (first scratch runs). The include file also holds the reservoir and one Cr on degen, so AC and noise see the same node.

What the ratio cannot cover is the swap gap. While neither capacitor is on degen the core charges Cf alone, so degen's mean rises by about t_gap/(R (Cf + Cr)), 0.05% for each 10 ps. The first phase generator (minimum gates, W 1 switches) had gaps of 200 to 550 ps over the corners and the averaged resistor was off by 1.1 to 1.5% between them, beyond the 1% row. The charging current's drop across the switches' Ron also lowers the charge each capacitor takes. With W 8 it is 0.40% of degen at tt, 0.45% at ff_hot and 0.49% at ss, 1.62 V, 125 C at the end of a phase, so it moves the trim by less than 0.1%. With ideal gate drives the needed trim varied by only 0.3% over six corners and crossings, so the core's own gs R is not what moves it (both from scratch decks, not kept).

| Corner | Switched (uA, M9) | Averaged (uA) | Error (%) |
|---|---|---|---|
| tt | 37.061 | 36.934 | 0.34 |
| ss_cold | 32.978 | 33.096 | -0.36 |
| ff_hot | 41.560 | 41.435 | 0.30 |
| ss, 1.62 V, 125 C | 55.289 | 55.493 | -0.37 |
| ff, 1.62 V, 125 C | 38.675 | 38.564 | 0.29 |
| ff, 1.98 V, -40 C | 26.406 | 26.423 | -0.06 |

These come from `signoff sim signoff/notchrx.toml bias_average --corner tt,ss_cold,ff_hot` and its crossings on 11f0e8d, schematic with the extracted array. Over all eight crossings of ss_cold and ff_hot with 1.62 and 1.98 V and -40 and 125 C the error stays within -0.37 to 0.30%. The bench runs the real bias from a clock through kit cells and the clock generator's output inverter, beside the averaged one, each loaded by what notchrx_core hangs on vbn and vbp, and the project's row bias_average holds the error within 1%. It also prints resistor_ratio, the switched resistor over the averaged one, from degen's mean and M9's current. When the core changes, trim is multiplied by that ratio at tt and Cr is resized for the core's resistor.

## Reservoir and the core loop

The core's loop from core_gate through the K = 4 devices, vbp and M1 back to core_gate is positive. At DC the degeneration keeps its gain near 0.54 (a scratch loop-gain deck opened at the K devices' gates), but above 1/(R Cf) the reservoir shorts degen and the K side wins. A large reservoir then makes the core ring or run away, as a 9.8 pF one did in the first scratch runs (M9 swinging from 50 to 290 uA at tt). The bias_average bench drives a current into the averaged degen and reads vbn's response. Its peaking over DC is held at most 1 dB by the row bias_peaking, and with the loads of notchrx_core it is:

| Reservoir | Peaking of vbn |
|---|---|
| 1.94 pF (drawn) | 0 dB (the response falls monotonically) |
| 3.9 pF | 0.6 dB |
| 6 pF | 3.6 dB |
| 10 pF | 11.6 dB |

The drawn one is the bias_peaking row at every corner and at ss_cold and ff_hot over 1.62 and 1.98 V and -40 and 125 C (`signoff sim signoff/notchrx.toml bias_average --corner ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,125` on 11f0e8d). The others come from the same deck at tt with switched_cf_side changed. With the start-up bench's lighter loads, 3.9 pF peaked by 4.5 to 5 dB (scratch decks), so the core's margin depends on its loads. A resized core must be checked against this row with the reservoir in place.

Ripple: M9's current ripples by 0.09 to 0.16% peak to peak, vbn by 0.05 to 0.13 mV and vbp by 0.8 to 1.8 mV over the corners and crossings above (bias_average bench). The 217 MHz ripple falls on zeros of the sampler's window, and the LNTA's Gm follows vbn through its own RC filter, so the gain moves far less than 0.1 dB.

## Start-up, power-down and a lost clock

In power-down en is low: the core's clamps hold vbp at vdd and core_gate and vbn at vss (their sizes are in doc/notes/bias-power-down.md), both phases are high, degen and both Cr sit at vss, and ck_bias is static because pd resets the divider chain. After en the core waits for the first clock edge, the start-up kick (M10 to M13, unchanged) starts it, and it overshoots to about four times its final current before settling.

| Start-up bench | tt | ss_cold | ff_hot | ss_cold and ff_hot, 1.62 and 1.98 V, -40 and 125 C |
|---|---|---|---|---|
| startup_us, en to 1% after a ramp with pd high | 0.187 | 0.203 | 0.178 | 0.154 to 0.209 |
| late_us, clock 300 ns after en, its first edge to 1% | 0.189 | 0.207 | 0.182 | 0.166 to 0.213 |
| clockless_ua, readout in units of the LNTA's vbn device, before the late clock | 0.0012 | 0.0009 | 0.0016 | at most 0.0016 |
| bias_pd_na, the bias in power-down | 2.0 | 1.9 | 9.1 | at most 9.1 |

These come from `signoff sim signoff/notchrx.toml startup --corner tt,ss_cold,ff_hot` on b9c0978, whose rows also run the crossings. With en tied high and the clock running through a 2 us supply ramp, the bias is within 1% of its final current before the supply has finished rising (ramp_us 0).

Without a clock the first cut parked the core at no defined point: with one capacitor left on degen and no DC path, the start-up kick and the core's decay formed a relaxation cycle, M9 between 3.7 and 14.5 uA every 770 ns at tt and between 2.2 and 10.5 uA at ss_cold, with degen creeping up to 0.23 V (scratch decks, not kept). The clock detector now holds the core at zero current instead, which is the state the architecture expects, and the start-up bench shows it (clockless_ua). A clock that starts late starts the core as en does (late_us). A clock that stops drops the core to zero 60 to 180 ns later (ff_hot to ss_cold), and when it returns the core starts again and is within 1% 180 to 200 ns after its first edge (a scratch deck of the cell of 1d80a0c with the start-up bench's loads, not kept).

## Transient decks

A transient deck that holds spice/bias.spice would start with the core off, because its operating point cannot see a switched resistor, and would spend its first 200 to 270 ns on the bias start. bench/bias_average.spice therefore has bias_start, which puts the averaged resistor on degen and holds idle low for the operating point only, and lets go at the first time step. The core then starts within 4% of its mean and is within 1% after 70 ns at tt (bias_average deck with bias_start, on 11f0e8d). model_beat uses it, and the frontend and mismatch decks need the same two lines beside their notchrx_core:

    .include $ROOT/bench/bias_average.spice
    xstart xcore.xbias.degen xcore.xbias.xresistor.idle vss bias_start

The wake-up and power-down decks start in power-down and need nothing.

## The front end with the switched bias

`signoff sim signoff/notchrx.toml frontend --corner tt` on 76c912b, with the two bias_start lines in bench/frontend.sp, gives the figures below against the CI run of 0094b4e, whose bias had a poly resistor. Gain falls with Gm, from 30.0 to 27.1 mS at tt (s11 bench), as planned.

| Figure | Switched bias | Poly-resistor bias |
|---|---|---|
| gain_db | 25.59 | 26.46 |
| rejection_db | 30.77 | 30.74 |
| compression (dB) | -0.36 | -0.34 |
| power_mw | 7.97 | 8.55 |
| held common-mode drift (mV) | 4.03 | 4.97 |

Over the first 200 ns (the same deck cut at 260 ns, M9 and the LNTA's common-gate current averaged over two bank cycles) the core starts at 36.93 uA from bias_start, rises by 12% while clear falls at 15 ns and the clocks start, is within 1% of its final 37.1 uA from 55 ns and within 0.3% from 74 ns. The common-gate current is within 0.5% of its final value from 55 ns, and vcm dips by 12 mV at clear and is back by 190 ns, ahead of the first beat at 190 ns.

`signoff sim signoff/notchrx.toml wakeup --corner tt` on 76c912b gives wakeup_us 0.812 (ready), bias_us 0.610, lnta_us 0.673 and vcm_us 0.622. The deck releases pd at 21 ns, so by the sequencer's counts bias_en rises near 145 ns and clear falls near 583 ns. The bias, averaged over two bank cycles, is within 1% of its final value from 355 ns, about 210 ns after bias_en and 230 ns before clear. bias_us is set later by the kick that clear's release and the sampler's start give vbn (9% for one bank cycle, within 1% after 50 ns), which the readout sinks couple in as before.

## Findings of the plan's review

The review of the switched-capacitor bias plan (findings SC1 to SC8) was read before the cell was drawn.

| No. | Finding | Taken as |
|---|---|---|
| SC1 | a 10 pF reservoir makes the core a relaxation oscillator | reservoir 1.94 pF and the bias_peaking row |
| SC2 | R Cf of 79 ns leaves no room in the 437 ns wait | R (Cf + Cr) is 21 ns; settle_ns 162 to 267 ns from en with the loads of notchrx_core. In the 315 MHz mode (ck/8 at 78.75 MHz) the same bench gives 228 ns at tt and 313 ns at ss_cold, and an error of 0.70% and 0.31% (the bias_average deck of 11f0e8d with its clock and f_switch at 78.75 MHz) |
| SC3 | a late or lost clock leaves the core in a limit cycle and the sequencer's wait short | the clock detector holds the core at zero; the sequencer's wait is open (below) |
| SC4 | 1/(2 f Cr) is low by the sawtooth's mean | the ratio and trim above, and the bias_average row |
| SC5 | switch settling does not track, dummies add capacitance | W 8 switches, drains on the top plates, no dummies: the ping-pong cancels the switches' channel charge to first order, and the residue is inside trim |
| SC6, SC7 | Gm window, supply term and core headroom | properties of the core, which is being resized separately; the cell only sets R |
| SC8 | transient decks start from an arbitrary state | bias_start. The proposed check of less than 0.2% drift over a deck's first 100 ns is not taken: the frontend deck's bias moves by 12% for one bank cycle as clear falls and the clocks start, the same kick that the wake-up bench shows at clear, and is within 1% after 55 ns |

## A late or returning clock

When the clock starts late or comes back after a loss, the core restarts from
zero on its first edge and needs 160 to 270 ns to come within 1% with the
loads of notchrx_core (settle_ns of the bias_average bench, from en). The
sequencer therefore counts its bias wait only in clk16 cycles in which it has
seen RF clock activity, and starts the count again after a loss. Its
testbench releases clear 430.7 to 487.1 ns after a late or returning clock
(doc/notes/sequencer-verification.md).
