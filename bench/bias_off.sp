Constant-gm bias in power-down, from its running levels and after a wake-up
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bias.spice

.param fswitch=108.48e6 tedge=100p
Vdd vdd 0 {vdd}
Vck ck_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {0.5/fswitch-tedge} {1/fswitch})

* en low from the start, high from 0.25 to 0.75 us; the clock is gated with
* en, as pd gates it in notchrx
Ven wake 0 pwl(0 0 0.25u 0 0.2501u {vdd} 0.75u {vdd} 0.7501u 0)
Xwake1 wake 0 0 vdd vdd wake_b sky130_fd_sc_hd__inv_1
Xwake2 wake_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
Xgate ck_src wake 0 0 vdd vdd ck_gated sky130_fd_sc_hd__and2_1
Xdriver vdd 0 ck_gated ck cg_inverter
Vbias vdd vdd_bias 0
Xbias vdd_bias 0 en ck vbn vbp bias

* The operating point is sought from vbp low and core_gate and vbn high. With
* the resistor idle, degen is grounded, so clamps too weak for the mirrors
* leave the core latched on there.
.nodeset v(vbp)=0.05 v(vbn)=0.86 v(xbias.xcore.core_gate)=0.7

.control
option noinit
option method=gear
save i(vbias) v(en)
tran 1n 1.05u 0 5n
meas tran bias_latch avg i(vbias) from=0.1u to=0.2u
meas tran bias_awake avg i(vbias) from=0.65u to=0.75u
meas tran bias_asleep avg i(vbias) from=0.95u to=1.05u
let bias_awake_ua = abs(bias_awake) * 1e6
if bias_awake_ua < 30
  echo "bias did not start: $&bias_awake_ua uA"
  echo "bias_off_na = none"
  quit 1
end
let bias_latch_na = abs(bias_latch) * 1e9
let bias_asleep_na = abs(bias_asleep) * 1e9
let bias_off_na = max(bias_latch_na, bias_asleep_na)
echo "bias_awake_ua = $&bias_awake_ua"
echo "bias_latch_na = $&bias_latch_na"
echo "bias_asleep_na = $&bias_asleep_na"
echo "bias_off_na = $&bias_off_na"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
