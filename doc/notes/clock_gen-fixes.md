# clock_gen: failures met in the first cut

The divider makes A, its complement, B and its complement with four TSPC flops of one kind, and eight NAND3 gates with inverter drivers make the integration pulses. Every pulse edge comes from one flop edge, so the widths match as long as the four flops see the same loads, the same d timing and the same history. The bank windows come from C2MOS flops on slow clocks taken from the phase lines. The cases below each broke that in simulation and are fixed in the present cells. Their figures come from design runs of the clock generator outside CI (schematic), which were not kept.

## Held-high TSPC outputs dip at a clock edge

A TSPC flop whose output stays high across a clock edge pulls it low until its precharged stage has evaluated. On bank this showed as a glitch at tap 0, and it reached dis_b. The slow flops are now C2MOS master-slave flops, which have no precharged node. The four divider flops change state at every edge, so they keep the faster TSPC form.

## Leakage of pfet_01v8 at L 0.15

At ff, 125 C, pfet_01v8 with L 0.15 leaks about 0.22 uA per um when off, and 8.2 nA per um at L 0.18 and 1.2 nA per um at L 0.2. Every pfet that is off in power-down therefore has L 0.18 or more, and the large drivers have L 0.2. Pfets that are on, or have no drain bias, in power-down keep L 0.15 where speed matters.

## Phase lines moved by enable edges

The TSPC output floats for half a clock. When an enable switched while a phase line floated, the charge drawn through the NAND3 stack moved that line by up to 0.25 V, and the pulse that followed was up to 16 ps short. Each divider flop now drives its phase line through two static inverters, and the enable sits at the top of the NAND3 stack.

## First pulse after release

Phase 3 is high in tap 15 after release, so g_b3 gave a runt there. The bank B enable of phases 2 and 3 now waits for the first A edge (the armed flop), when phase 3 has ended.

The first pulse then still came out up to 8 ps short at ss_cold, for two reasons. The hold devices of the divider sit in the evaluating stack and their gate was still settling at the first edge, so the holds now have their own lightly loaded copy of the release. In steady state, x of each divider flop rose late in its precharge and shared y with the stack, while after release x had long settled. Each divider flop now takes d from the internal output of a flop of the other pair, whose falling edge is the early one, so x settles early in every cycle.

## Slow clocks

A C2MOS output rises on the early clock of its pair and falls on the late one, which follows the rising phase line. The selects are therefore kept in both polarities, so that every enable and every discharge switches on an early edge. The lift flops take their d from the selects, which settle three taps ahead, because bank, which changes one tap ahead, missed setup at ss_cold.
