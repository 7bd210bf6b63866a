# A second power-down state of the bias core

CI on b1c48d8 read 6541 uA for pd_current at ss_cold, against 0.58 uA at tt
and a few uA at ff_hot. The power-down bench starts from its operating point
with pd high, and at ss_cold that point had the bias core on: vbp at 55 mV,
vbn at 0.86 V and core_gate at 0.68 V, with core_en low and every clamp
asserted (`signoff sim signoff/notchrx.toml pdcurrent --corner ss_cold` on
b1c48d8, whose log prints the initial solution).

## Cause

The clamps (M14 on vbp, M15 on core_gate, M16 on vbn) were minimum devices,
sized for the first core. The resized core has M1 at 16/1, M8 at 32/1 and
K-side devices of 256/1 behind 800 um of cascode. With en low the switched
resistor is idle and grounds degen, so nothing degenerates the K side. If vbp
sits low, M1 and M8 are fully on and overpower the 0.42 um clamps on
core_gate and vbn; core_gate then holds the K side on, which holds vbp down
against the 1 um PMOS clamp. That is a latch, a second DC state of the
power-down.

A scratch deck of bias_core alone with degen grounded, en low and the nodes
started at the latched levels stays latched at tt, ss_cold and ff_hot and
at ss and ff over 1.62 and 1.98 V and -40 and 125 C, drawing 0.7 to 2.0 mA.
With an 8 kohm resistor on degen in place of the idle short it falls out of
the latch at every one of them. A real wake-up and power-down does not reach
the latch: the clamps act before the idle switch grounds degen. The latch
needs a start near its levels (the operating point, or a disturbance), but
while it exists the power-down current is not defined.

## Fix

M15 is 4/0.15, M14 and M16 2/0.15. The same scratch deck then leaves the
latch within a few ns at every corner and crossing above, with M15 alone at
4 um or with M14 and M16 alone at 2 um. The clamps are off while the core
runs, and their junctions add a few fF to nodes that carry picofarads of
mirror gates.

## How it is covered

bench/bias_off.sp holds one bias with its clock gated by en, as pd gates it.
Its operating point is sought from vbp low and core_gate and vbn high
(.nodeset), with en low, so a latched state is found if one exists
(bias_latch_na). The bias then wakes, runs for 0.5 us and powers down, and its
supply current is read 200 to 300 ns later (bias_asleep_na). The row
bias_power_down holds the larger of the two at 1 uA, a tenth of the
power-down row. `signoff sim signoff/notchrx.toml bias_off` on 8eeeb45
gives 47.8, 5.5 and 138.8 nA at tt, ss_cold and ff_hot
(about 12 CPU seconds a run). The planted fault
tests/faults/bias_weak_clamps.patch puts the clamps back to their old sizes,
and the same bench at tt then reads 1.21 mA from the latched operating point.
A wake-up and power-down alone does not show the fault (46.5 nA after it at
tt), which is why the bench seeks the latch.
