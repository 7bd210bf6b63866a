# Sequencer verification

The wake-up sequencer (rtl/sequencer.sv) runs on the 16 MHz bench clock clk16.
Once pd falls it raises bias_en, releases clear after the bias wait, and
raises ready a few cycles later, as long as it sees the RF clock on ck_mon.
ck_mon is the 867.84 MHz clock divided by 16 in clock_gen (54.24 MHz, 18.44 ns),
and the sequencer divides it by 8 again before a two-flop synchroniser, so the
clk16 side sees an edge every 73.7 ns. We check the sequencer in three ways:
a testbench against a reference model, a reset test from unknown flop states,
and the kit's stock OpenROAD flow. `make sequencer-bench` runs the first two
and `make flow` the third. In sign-off they are the command benches sequencer
and flow.

## Reference model

tb/sequencer_tb.sv holds a model of the sequence as the architecture describes
it, written in clk16 edges and in the times at which ck_mon starts and stops. It
does not copy the RTL's counters. The outputs are compared in the middle of
every clk16 cycle. Where a synchroniser makes the exact edge uncertain, the
model accepts either value for those cycles and then follows the sequencer's
choice, so that every later event is again held to an exact edge.

| Event | Expected |
|---|---|
| pd rises | bias_en low, clear high and ready low at once, checked 2 ns later (5 ns on the gate netlist) |
| bias_en rises | 2nd clk16 edge after pd falls, or the 3rd if pd fell less than 1 ns before an edge |
| clear falls | not before 4 edges after ck_mon activity can first have been seen (2 cycles after its start or after bias_en, whichever is later), and at the latest 4 edges after it must have been seen (7 cycles) |
| ready rises | exactly 4 edges after clear falls, unless clear has risen again |
| ck_mon starts | activity is seen 2 to 7 cycles after its first edge, or after bias_en if that is later |
| ck_mon stops | activity is lost 3 to 10 cycles after its last edge, and then clear rises and ready falls at the same edge |
| ck_mon returns | the same bounds again, counted from the return |
| any time | outputs move only within the settling time after a clk16 edge or a pd rise |

The wait before clear counts only cycles with ck_mon seen, because the bias's
switched resistor runs from the RF clock and cannot settle without it. Every
normal wake-up is also held to the planned 0.9 us from pd falling, which keeps
margin to the specification's 1 us.

The detection bounds are our own. The bench prints what it measures: on the
RTL and on the gate netlist, ready came 750 to 875 ns after pd fell in the
twelve normal wake-ups, and clear was released 430.7 to 487.1 ns after a late
or returning ck_mon in fourteen cases (`make sequencer-bench` on the commit
that made the wait count only cycles with the clock seen). The bench keeps every ck_mon gap longer than 10
cycles, because a shorter gap may or may not be seen and the model does not
follow that case.

Note that the sequencer holds activity for four cycles after the last edge it
sees, so it can still release clear or raise ready just after ck_mon has
stopped. When ck_mon stopped 4 cycles into the clear wait, clear fell at the
usual edge and rose again 4 cycles later, and ready stayed low. When it
stopped one cycle after clear fell, ready rose and fell again 4 cycles later.
The model allows both.

## Scenarios

Random phases come from `$random` with the fixed seed 20261222.

| Scenario | Cases |
|---|---|
| Power-down from time zero | 6 cycles with pd high |
| Normal wake-up | 12, six at random phases of pd and six within 0.25 ns of a clk16 edge, either side |
| RF clock starting late | 9, starting 0 to 24 cycles after pd falls at a random phase |
| RF clock stopping and coming back | 6, stopped 6 to 30 cycles after pd falls (during the clear wait, between clear and ready, after ready) for 11 to 40 cycles |
| pd raised during the sequence | 16, raised 1 to 16 cycles after pd falls, then a full wake-up |
| pd pulses at awkward phases | 60, each edge within 0.25 ns of a clk16 edge, 1.5 to 4 ns long or 1 to 3 cycles, 0 to 15 cycles apart |

scripts/sequencer_bench.sh runs the testbench on the RTL and on the gate
netlist that syn/sequencer.tcl writes (build/sequencer/sequencer.v), both with
the kit's functional cell models and unit delays. failures is the sum of
mismatches over both.

## Reset test

tb/sequencer_reset_tb.sv initialises nothing in the sequencer, and the kit's
primitives have no initial blocks either, so every flop starts at x. pd is the
only reset. The test is entered in two ways: with pd high from time zero, and
with pd low for three cycles while clk16 and ck_mon run, after which pd rises
between two edges. In the second case the pd synchroniser has already clocked
in known values (bias_en is 1 just before the reset), while every flop behind
the clock gate is still unknown. From the first clk16 fall with pd high, each
output is sampled every half cycle (175 samples of three outputs) through
10 cycles of power-down, a wake-up, ck_mon stopping for 15 cycles and coming
back, and a second power-down and wake-up. Every sample that is x or z counts.

unknown_outputs is the sum over four runs: the RTL and the gate netlist, each
entered both ways.

## Planted fault

tests/faults/sequencer_count_without_clock.patch drops the line that holds
the wake-up count at zero while no activity is seen. The count then runs from
bias_en alone, so when ck_mon starts late or comes back after a stop, clear
falls as soon as activity is seen, before the bias has had its wait with the
clock running. Applied to a copy of the working tree in a scratch folder, with
the gate netlist synthesised again and scripts/sequencer_bench.sh run, the
bench counted 746 failures over the RTL and the gate netlist. The reset test
stayed at 0.

Before the wait counted only cycles with the clock seen, the planted fault
released clear without activity, and the slips below were tried by hand on
that RTL with the testbench as it is in 7b10711 (not part of CI):

| Slip | failures |
|---|---|
| ready raised without activity | 6 |
| pd synchroniser with one stage | 225 |
| BIAS_WAIT of 6 | 123 |
| READY_WAIT of 3 | 66 |
| ACTIVITY_WINDOW of 1 | 1221 |
| count not cleared when activity is lost | 72 |
| pd synchroniser without its asynchronous set | 361 |
| ACTIVITY_WINDOW of 7 | 0 (a stop is still seen within 10 cycles) |
| clock gate enabled from pd rather than pd_sync | 0 (the same behaviour in simulation) |

## OpenROAD flow

flow/sequencer/flow.sh runs the stock flow scripts (FLOW_HOME, default
/opt/orfs/flow) on the RTL with flow/sequencer/config.mk and constraint.sdc.
Its work folders are under build/flow, which the script empties first. The
flow does its own synthesis with the slang front end, so its netlist is not
the one that bench/wakeup.sp simulates.

| Setting | Value |
|---|---|
| Platform | sky130hd |
| Die and core | 80 by 80 um, core 60 by 60 um, placement density 0.4 |
| Corners for repair | slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C |
| HOLD_SLACK_MARGIN | 0.1 ns |
| Threads | NUM_CORES = 2 |

The core is larger than the cells need because the stock power grid puts its
met4 and met5 straps 27 um apart. In this kit ss at -40 C is slower than at
100 C (an inv_1 rises in 38 ps against 31 ps at the smallest load), and ff at
-40 C is the fastest for hold (a dfrtp_1 clock to Q of 176 ps against 188 ps
at 100 C, smallest load and slew).

| Clock | Where | Period |
|---|---|---|
| clk16 | port clk16 | 62.5 ns |
| clk16_gated | clock_gate/GCLK, combinational from clk16 | 62.5 ns |
| ck_mon | port ck_mon | 18.44 ns |
| monitor_clock | output of the gate that blocks ck_mon with pd_sync, combinational from ck_mon | 18.44 ns |

Synthesis maps `~(ck_mon | pd_sync)` to an OR gate ahead of falling-edge
flops and drops the net's name, so the SDC finds that gate from the divider
flops' clock pins. The divider's top bit only feeds the synchroniser's D
input, so it is not declared as a clock. The clk16 and ck_mon groups are
asynchronous to each other. pd is a false path, since it sets the synchroniser
directly and is released through it. Outputs have 12.5 ns of output delay
against clk16 and 20 fF of load.

After the flow, the script counts the detailed router's DRC markers in its
report, checks that number against the router's own metric, and adds the
antenna nets that the route log reports. It then loads the routed database
and the flow's SPEF in OpenROAD, one Liberty corner at a time, applies a
derate of 0.95 early and 1.05 late on cells and nets, and takes the worst
setup and hold slack, including recovery, removal and the clock gate's check.
The SPEF comes from one OpenRCX extraction, so both corners share the same
wire parasitics.

## Results

The sequencer bench figures come from `signoff sim signoff/notchrx.toml
sequencer --corner tt` on commit 7b10711, and the flow figures from `signoff
sim signoff/notchrx.toml flow --corner tt` on commit 35d970d, which moved the
fast corner from 100 C to -40 C.

| Figure | Value |
|---|---|
| failures (RTL and gates) | 0 |
| unknown_outputs (RTL and gates, both entries) | 0 |
| Slowest normal wake-up, pd falling to ready | 812.5 ns |
| Setup slack, slow / fast | 16.296 / 17.870 ns |
| Hold slack, slow / fast | 0.614 / 0.196 ns |
| Route violations (DRC markers and antenna nets) | 0 |
| Cells, without fill and taps | 91 (18 flops, 1 clock gate, 14 clock buffers, 9 repair buffers of which 3 were inserted for hold) |
| Cell area, with taps | 1247 um2, 35% of the core |
| Flow CPU time | 2.9 CPU minutes (164 s user and 13 s system), 133 s of wall time |

The CPU time depends on the load from other jobs on the machine. Earlier runs
of the flow with two threads and the fast corner at 100 C (on 3f36161, a5c1c7f
and 7b10711) took 2.7 to 4.0 CPU minutes.

The worst setup path is inside the ck_mon divider (18.44 ns period). The
worst hold is the pd synchroniser's second stage at the fast corner. After the clock tree, the
flow found 13 endpoints under its 0.1 ns hold margin, as many as the flops
that pd_sync resets behind the clock gate, whose clock arrives later through
the gate. It inserted three hold buffers (4_1_cts.log of the run on 35d970d).

Not run: the flow's `make lvs`, which fails as installed, and any simulation
of the flow's own netlist.
