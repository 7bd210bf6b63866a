* notchrx bias_average: the averaged bias against the switched one, and the core loop's peaking
.include $ROOT/spice/bias.spice
.include $ROOT/bench/bias_average.spice
.param w0={2*3.14159265*433.92e6} fswitch=108.48e6 tedge=100p

* what hangs on vbn and vbp in notchrx_core: the LNTA with one switch path
* closed, the vcm buffer and eight readouts, each into its 0.5 pF ADC input.
* The LNTA's clear is held, as during the sequencer's bias wait, so that its
* vbn filter charges through the clear switch and not through its resistor.
.subckt bias_loads vdd vss vbn vbp high low
Rsource rf_in vss 50
Cpad rf_in vss 0.5p
Lchoke rf_in choke 200n
Rchoke choke vss {w0*200n/30}
xvcm vdd vss high vbp vcm vcm vcm_buffer
xlnta vdd vss high vbn vbp rf_in iout iout vcm high cg_gate cg_gate lnta
xsampler vss vcm iout high low low low low low low low high low
+ low high low high ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler
Vheld held vss 1.0
xro1 vdd vss vbn held out1 readout
xro2 vdd vss vbn held out2 readout
xro3 vdd vss vbn held out3 readout
xro4 vdd vss vbn held out4 readout
xro5 vdd vss vbn held out5 readout
xro6 vdd vss vbn held out6 readout
xro7 vdd vss vbn held out7 readout
xro8 vdd vss vbn held out8 readout
Cadc1 out1 vss 0.5p
Cadc2 out2 vss 0.5p
Cadc3 out3 vss 0.5p
Cadc4 out4 vss 0.5p
Cadc5 out5 vss 0.5p
Cadc6 out6 vss 0.5p
Cadc7 out7 vss 0.5p
Cadc8 out8 vss 0.5p
.ends bias_loads

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1

* switched bias: ck/8 through a kit buffer and the clock generator's own
* output inverter; en rises at 5 ns
Vck ck_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {0.5/fswitch-tedge} {1/fswitch})
xck_buffer ck_src vss vss vbench vbench ck_buffered sky130_fd_sc_hd__buf_2
xck_driver vdd vss ck_buffered ck cg_inverter
Ven en_src 0 PWL(0 0 5n 0 5.1n {vdd})
xen_buffer en_src vss vss vbench vbench en sky130_fd_sc_hd__buf_2
xswitched vdd vss en ck vbn_s vbp_s bias
xloads_s vdd vss vbn_s vbp_s high low bias_loads

* averaged bias at its operating point, with a test current into degen
xaverage vdd vss high vbn_a vbp_a degen_a bias_average
xloads_a vdd vss vbn_a vbp_a high low bias_loads
Iprobe 0 degen_a DC 0 AC 1

.save v(xswitched.degen) v(degen_a) v(vbn_s) v(vbp_s) v(vbn_a)
+ @m.xswitched.xcore.xm9.msky130_fd_pr__nfet_01v8[id] @m.xaverage.xcore.xm9.msky130_fd_pr__nfet_01v8[id]

.control
* averaged core at DC
op
let average = @m.xaverage.xcore.xm9.msky130_fd_pr__nfet_01v8[id]
let degen_average = v(degen_a)

* the core loop, closed: vbn's response to a current into degen, over its DC value
ac dec 40 10k 1g
let response = mag(v(vbn_a))
let peaking = vecmax(response) / response[0]
let peaking_db = 20 * log10(peaking)
echo "peaking_db = $&peaking_db"

* switched core, averaged over 32 clock periods once settled
tran 20p 700n 0 50p
let core = @m.xswitched.xcore.xm9.msky130_fd_pr__nfet_01v8[id]
let from = 700n - 32 / 108.48e6
meas tran switched avg core from=$&from to=700n
meas tran switched_max max core from=$&from to=700n
meas tran switched_min min core from=$&from to=700n
meas tran degen_switched avg v(xswitched.degen) from=$&from to=700n
meas tran vbn_max max v(vbn_s) from=$&from to=700n
meas tran vbn_min min v(vbn_s) from=$&from to=700n
meas tran vbp_max max v(vbp_s) from=$&from to=700n
meas tran vbp_min min v(vbp_s) from=$&from to=700n

* last entry within 1% of the settled mean, from en
let settle_error = abs(core / switched - 1)
let settled = -1
meas tran settled when settle_error=0.01 cross=last
if settled < 0
  echo "the switched core did not settle"
  quit 1
end

* the switched resistor over the averaged one: both K sides carry M9's
* current over the same mirror, so each resistor goes as degen over M9
let error_pct = 100 * (switched / op1.average - 1)
let resistor_ratio = (degen_switched / op1.degen_average) * (op1.average / switched)
let switched_ua = 1e6 * switched
let average_ua = 1e6 * op1.average
let ripple_pct = 100 * (switched_max - switched_min) / switched
let vbn_ripple_mv = 1e3 * (vbn_max - vbn_min)
let vbp_ripple_mv = 1e3 * (vbp_max - vbp_min)
let settle_ns = 1e9 * (settled - 5n)
echo "switched_ua = $&switched_ua"
echo "average_ua = $&average_ua"
echo "error_pct = $&error_pct"
echo "resistor_ratio = $&resistor_ratio"
echo "ripple_pct = $&ripple_pct"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "vbp_ripple_mv = $&vbp_ripple_mv"
echo "settle_ns = $&settle_ns"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
