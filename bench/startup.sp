Constant-gm bias start-up from the zero state after a slow supply ramp, with its switched resistor's clock
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bias.spice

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
* LNTA loop's tail, at their own sizes. The one read sees vbp's 217 MHz
* ripple (about 1% of its current), so the bench reads it through a 10 ns
* RC in series with its drain.
XUP1 unit_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUP2 vss vbp vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=1 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUP3 vss vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.2 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XUP4 vss vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ends

* supply ramp, 2 us, 20 times the core's slowest time constant
.param tramp=2u fswitch=108.48e6 tedge=100p
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vhold hold 0 1.0

* ck/8 through kit cells and the clock generator's output inverter. In
* notchrx pd gates the clock and resets its dividers, and bias_en follows pd's
* release through the sequencer's synchroniser, so the wake-up clock starts
* 100 ns before en.
Vck ck_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {0.5/fswitch-tedge} {1/fswitch})
Vrelease release 0 pwl(0 0 2.4u 0 2.4001u {vdd})
Xgate ck_src release 0 0 vdd vdd ck_gated sky130_fd_sc_hd__and2_1
Xdriver_wake vdd 0 ck_gated ck_wake cg_inverter
Xbuffer ck_src 0 0 vdd vdd ck_free sky130_fd_sc_hd__buf_2
Xdriver_ramp vdd 0 ck_free ck_ramp cg_inverter

* wake-up: en held low through the ramp (pd high) and raised at 2.5 us by kit
* inverters
Vwake wake 0 pwl(0 0 2.5u 0 2.5001u {vdd})
Xwake1 wake 0 0 vdd vdd wake_b sky130_fd_sc_hd__inv_1
Xwake2 wake_b 0 0 vdd vdd en_wake sky130_fd_sc_hd__inv_1
Vbias_wake vdd vdd_wake 0
Xbias_wake vdd_wake 0 en_wake ck_wake vbn_wake vbp_wake bias
Xload_wake vdd 0 vbn_wake vbp_wake hold read_wake unit_wake startup_loads
Vread_wake vdd read_wake 0
Vunit_wake unit_wake filter_wake 0
Rfilter_wake filter_wake 0 10k
Cfilter_wake filter_wake 0 1p

* ramp with en tied high and the clock running, both rising with the supply
Xtie 0 0 0 vdd vdd en_ramp sky130_fd_sc_hd__inv_1
Xbias_ramp vdd 0 en_ramp ck_ramp vbn_ramp vbp_ramp bias
Xload_ramp vdd 0 vbn_ramp vbp_ramp hold read_ramp unit_ramp startup_loads
Vread_ramp vdd read_ramp 0
Vunit_ramp unit_ramp filter_ramp 0
Rfilter_ramp filter_ramp 0 10k
Cfilter_ramp filter_ramp 0 1p

* the same wake-up with the clock 300 ns late: the bias must stay off until
* the clock's first edge and then start as from en
Vlate release_late 0 pwl(0 0 2.8u 0 2.8001u {vdd})
Xgate_late ck_src release_late 0 0 vdd vdd ck_late_gated sky130_fd_sc_hd__and2_1
Xdriver_late vdd 0 ck_late_gated ck_late cg_inverter
Xbias_late vdd 0 en_wake ck_late vbn_late vbp_late bias
Xload_late vdd 0 vbn_late vbp_late hold read_late unit_late startup_loads
Vread_late vdd read_late 0
Vunit_late unit_late filter_late 0
Rfilter_late filter_late 0 10k
Cfilter_late filter_late 0 1p

.control
option noinit
* Trapezoidal steps ring by 1.2% on the vbp unit at ff, 1.98 V, -40 C, which
* keeps its 1% settling from ever ending, so this bench integrates with gear.
* trtol 20 moves wake_us by 0.1 ns at tt and saves a third of the run.
option method=gear
option trtol=20
save v(vdd) v(en_wake) i(vbias_wake) i(vread_wake) v(filter_wake) i(vread_ramp) v(filter_ramp) i(vread_late)
tran 1n 3.3u 0 5n

* final values, 0.8 us after the wake-up and 1.3 us after the ramp
meas tran supply find v(vdd) at=2.3u
meas tran read_wake_end avg i(vread_wake) from=3.2u to=3.3u
meas tran unit_wake_end avg v(filter_wake) from=3.2u to=3.3u
meas tran read_ramp_end avg i(vread_ramp) from=3.2u to=3.3u
meas tran unit_ramp_end avg v(filter_ramp) from=3.2u to=3.3u
meas tran bias_end avg i(vbias_wake) from=3.2u to=3.3u
meas tran bias_pd avg i(vbias_wake) from=2.1u to=2.35u

* without a clock the core must be held off, not parked at the start-up's
* trip point: the largest readout current between en and the late clock
meas tran read_late_max max i(vread_late) from=2.55u to=2.8u
meas tran read_late_min min i(vread_late) from=2.55u to=2.8u
meas tran read_late_end avg i(vread_late) from=3.2u to=3.3u

* A bias stuck near zero current gives no figure at all, because the 1% crossings
* below would then be read against a meaningless final value.
let started = 1
if abs(read_wake_end) < 30u
  let started = 0
end
if abs(read_ramp_end) < 30u
  let started = 0
end
if abs(unit_wake_end) < 20m
  let started = 0
end
if abs(unit_ramp_end) < 20m
  let started = 0
end
if abs(read_late_end) < 30u
  let started = 0
end
if started = 0
  echo "bias did not start: readout $&read_wake_end $&read_ramp_end $&read_late_end A, vbp unit $&unit_wake_end $&unit_ramp_end V on 10 kohm"
  echo "startup_us = none"
  quit 1
end

* last entry within 1% of final
let read_wake_error = abs(i(vread_wake) / read_wake_end - 1)
let unit_wake_error = abs(v(filter_wake) / unit_wake_end - 1)
let read_ramp_error = abs(i(vread_ramp) / read_ramp_end - 1)
let unit_ramp_error = abs(v(filter_ramp) / unit_ramp_end - 1)
* A failed meas keeps its old value, so each starts at -1 and is checked after.
let en_rise = -1
let read_wake_settled = -1
let unit_wake_settled = -1
let read_ramp_settled = -1
let unit_ramp_settled = -1
let read_late_settled = -1
let half = supply / 2
meas tran en_rise when v(en_wake)=$&half rise=1 from=2.45u
meas tran read_wake_settled when read_wake_error=0.01 cross=last
meas tran unit_wake_settled when unit_wake_error=0.01 cross=last
meas tran read_ramp_settled when read_ramp_error=0.01 cross=last
meas tran unit_ramp_settled when unit_ramp_error=0.01 cross=last
let read_late_error = abs(i(vread_late) / read_late_end - 1)
meas tran read_late_settled when read_late_error=0.01 cross=last
if min(min(en_rise, read_wake_settled), min(min(unit_wake_settled, read_late_settled), min(read_ramp_settled, unit_ramp_settled))) < 0
  echo "a settling time was not found"
  echo "startup_us = none"
  quit 1
end

let wake = max(read_wake_settled, unit_wake_settled) - en_rise
let ramp = max(max(read_ramp_settled, unit_ramp_settled) - 2u, 0)
let wake_us = wake * 1e6
let ramp_us = ramp * 1e6
let startup_us = max(wake, ramp) * 1e6
let unit_n_ua = abs(read_wake_end) / 15 * 1e6
let unit_p_ua = abs(unit_wake_end) / 10k * 1e6
let bias_ua = abs(bias_end) * 1e6
let bias_pd_na = abs(bias_pd) * 1e9
let clockless_ua = max(abs(read_late_max), abs(read_late_min)) / 15 * 1e6
let late_us = (read_late_settled - 2.8u) * 1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "bias_ua = $&bias_ua"
echo "bias_pd_na = $&bias_pd_na"
echo "clockless_ua = $&clockless_ua"
echo "late_us = $&late_us"
echo "wake_us = $&wake_us"
echo "ramp_us = $&ramp_us"
echo "startup_us = $&startup_us"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
