Constant-gm bias start-up from the zero state after a slow supply ramp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* loads of one bias
.subckt startup_loads vdd vss vbn vbp hold readout_supply unit_p
XHR1 hold in1 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR2 hold in2 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR3 hold in3 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR4 hold in4 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR5 hold in5 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR6 hold in6 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR7 hold in7 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XHR8 hold in8 vss sky130_fd_pr__res_high_po W=1.41 L=10 mult=1 m=1
XRO1 readout_supply vss vbn in1 out1 readout
XRO2 vdd vss vbn in2 out2 readout
XRO3 vdd vss vbn in3 out3 readout
XRO4 vdd vss vbn in4 out4 readout
XRO5 vdd vss vbn in5 out5 readout
XRO6 vdd vss vbn in6 out6 readout
XRO7 vdd vss vbn in7 out7 readout
XRO8 vdd vss vbn in8 out8 readout
Cadc1 out1 vss 0.5p
Cadc2 out2 vss 0.5p
Cadc3 out3 vss 0.5p
Cadc4 out4 vss 0.5p
Cadc5 out5 vss 0.5p
Cadc6 out6 vss 0.5p
Cadc7 out7 vss 0.5p
Cadc8 out8 vss 0.5p

* LNTA units on vbn (its local reference and cascode-gate sink, eight units)
XUN1 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN2 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN3 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN4 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN5 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN6 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN7 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUN8 vdd vbn vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* units on vbp: one to read, then the vcm buffer's source and tail and the
* LNTA loop's tail, at their own sizes
XUP1 unit_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUP2 vss vbp vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUP3 vss vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.2 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUP4 vss vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* supply ramp and held readout inputs
Vdd vdd 0 pwl(0 0 10u {vdd})
Vhold hold 0 1.0

* wake-up, en held low through the ramp and raised at 11 us by kit inverters
Vwake wake 0 pwl(0 0 11u 0 11.0001u {vdd})
Xwake1 wake 0 0 vdd vdd wake_b sky130_fd_sc_hd__inv_1
Xwake2 wake_b 0 0 vdd vdd en_wake sky130_fd_sc_hd__inv_1
Vbias_wake vdd vdd_wake 0
Xbias_wake vdd_wake 0 en_wake vbn_wake vbp_wake bias
Xload_wake vdd 0 vbn_wake vbp_wake hold read_wake unit_wake startup_loads
Vread_wake vdd read_wake 0
Vunit_wake unit_wake 0 0

* ramp with en tied high, rising with the supply
Xtie 0 0 0 vdd vdd en_ramp sky130_fd_sc_hd__inv_1
Xbias_ramp vdd 0 en_ramp vbn_ramp vbp_ramp bias
Xload_ramp vdd 0 vbn_ramp vbp_ramp hold read_ramp unit_ramp startup_loads
Vread_ramp vdd read_ramp 0
Vunit_ramp unit_ramp 0 0

.control
option noinit
* Trapezoidal steps ring by 1.2% on the vbp unit at ff, 1.98 V, -40 C, which
* keeps its 1% settling from ever ending, so this bench integrates with gear.
option method=gear
save v(vdd) v(en_wake) i(vbias_wake) i(vread_wake) i(vunit_wake) i(vread_ramp) i(vunit_ramp)
tran 1n 12u 0 20n

* final values, 1 us after the wake-up and 2 us after the ramp
meas tran supply find v(vdd) at=10.5u
meas tran read_wake_end find i(vread_wake) at=12u
meas tran unit_wake_end find i(vunit_wake) at=12u
meas tran read_ramp_end find i(vread_ramp) at=12u
meas tran unit_ramp_end find i(vunit_ramp) at=12u
meas tran bias_end find i(vbias_wake) at=12u
meas tran bias_pd avg i(vbias_wake) from=10.5u to=10.95u

* A bias stuck near zero current gives no figure at all, because the 1% crossings
* below would then be read against a meaningless final value.
let started = 1
if abs(read_wake_end) < 30u
  let started = 0
end
if abs(read_ramp_end) < 30u
  let started = 0
end
if abs(unit_wake_end) < 2u
  let started = 0
end
if abs(unit_ramp_end) < 2u
  let started = 0
end
if started = 0
  echo "bias did not start: readout $&read_wake_end $&read_ramp_end, vbp unit $&unit_wake_end $&unit_ramp_end"
  echo "startup_us = none"
  quit 1
end

* last entry within 1% of final
let read_wake_error = abs(i(vread_wake) / read_wake_end - 1)
let unit_wake_error = abs(i(vunit_wake) / unit_wake_end - 1)
let read_ramp_error = abs(i(vread_ramp) / read_ramp_end - 1)
let unit_ramp_error = abs(i(vunit_ramp) / unit_ramp_end - 1)
* A failed meas keeps its old value, so each starts at -1 and is checked after.
let en_rise = -1
let read_wake_settled = -1
let unit_wake_settled = -1
let read_ramp_settled = -1
let unit_ramp_settled = -1
let half = supply / 2
meas tran en_rise when v(en_wake)=$&half rise=1 from=10.9u
meas tran read_wake_settled when read_wake_error=0.01 cross=last
meas tran unit_wake_settled when unit_wake_error=0.01 cross=last
meas tran read_ramp_settled when read_ramp_error=0.01 cross=last
meas tran unit_ramp_settled when unit_ramp_error=0.01 cross=last
if min(min(en_rise, read_wake_settled), min(unit_wake_settled, min(read_ramp_settled, unit_ramp_settled))) < 0
  echo "a settling time was not found"
  echo "startup_us = none"
  quit 1
end

let wake = max(read_wake_settled, unit_wake_settled) - en_rise
let ramp = max(max(read_ramp_settled, unit_ramp_settled) - 10u, 0)
let wake_us = wake * 1e6
let ramp_us = ramp * 1e6
let startup_us = max(wake, ramp) * 1e6
let unit_n_ua = abs(read_wake_end) / 15 * 1e6
let unit_p_ua = abs(unit_wake_end) * 1e6
let bias_ua = abs(bias_end) * 1e6
let bias_pd_na = abs(bias_pd) * 1e9
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "bias_ua = $&bias_ua"
echo "bias_pd_na = $&bias_pd_na"
echo "wake_us = $&wake_us"
echo "ramp_us = $&ramp_us"
echo "startup_us = $&startup_us"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
