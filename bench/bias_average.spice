* bias with its switched resistor replaced by its average, for .op, .ac and .noise

* Cr and the reservoir are the sizes drawn in switched_resistor (16 and 31 um
* squares), at this corner's MIM parameters. Each capacitor takes Cr times
* V(degen) at the end of its phase, so the ideal resistor is 1/(2 f Cr). The
* core sees the mean of degen, a sawtooth that drops by Cr/(Cf + Cr) at every
* swap and ramps back, which is (2 Cf + Cr)/(2 (Cf + Cr)) of its peak.
* average_trim covers the switch junctions and the swap gap; the bias_average
* bench prints the ratio that would null its error (resistor_ratio).
* With release = 1 the resistor is there for the operating point alone.
.param switched_cr_side=16 switched_cf_side=31

.subckt average_resistor degen vss release=0
.param f_switch=108.48e6 average_trim=1.0070
.param cr_mean={sw_cap_mim_ca*(switched_cr_side+sw_cap_mim_dw*1e6)*(switched_cr_side+sw_cap_mim_dw*1e6)}
.param cf_mean={sw_cap_mim_ca*(switched_cf_side+sw_cap_mim_dw*1e6)*(switched_cf_side+sw_cap_mim_dw*1e6)}
.param r_mean={average_trim*(2*cf_mean+cr_mean)/(4*f_switch*cr_mean*(cf_mean+cr_mean))}
Raverage degen vss r='release > 0 && time > 0 ? 1e15 : r_mean'
.ends average_resistor

* A switched capacitor has no operating point, so the small-signal benches
* take this instead of spice/bias.spice.
.subckt bias_average vdd vss en vbn vbp degen
xcore vdd vss en vbn vbp degen bias_core
xresistor degen vss average_resistor
* the reservoir and the capacitor that is on degen at any instant
xreservoir degen vss sky130_fd_pr__cap_mim_m3_1 W={switched_cf_side} L={switched_cf_side} MF=1 m=1
xconnected degen vss sky130_fd_pr__cap_mim_m3_1 W={switched_cr_side} L={switched_cr_side} MF=1 m=1
.ends bias_average

* Operating point of a transient deck that holds spice/bias.spice: the average
* holds degen and the clock detector reads a running clock until the first
* time step, so the bias starts settled instead of from zero. Connect it to
* the bias's degen and its switched resistor's idle node.
.subckt bias_start degen idle vss
xresistor degen vss average_resistor release=1
Ridle idle vss r='time > 0 ? 1e15 : 1k'
.ends bias_start
