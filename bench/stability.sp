* notchrx stability: loop gain of the vcm buffer and of the LNTA common-mode loop
* Each loop is opened by a Tian probe (a 0 V source in series and a current
* source beside it): the vcm buffer at its sense input, the LNTA loop at its
* OTA output, where every path of the loop passes. The LNTA loop is read with
* one switch path closed (iout sees Ron of two switches to vcm) and with the
* running sampler as its average resistance Ron + Tf/Cs. bench/loopstep.sp
* steps it with the clock generator and the sampler running.
.param w0={2*3.14159265*433.92e6}

* running sampler: integration Ron at its 300 ohm limit plus Tf/Cs at cap low,
* the highest average resistance and so the highest loop gain
.param rrun={300 + 576.13p/(2.3p*0.885)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* antenna port as in operation
Rsource rf_src rf_in 50
Vrf rf_src 0 0
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {w0*200n/30}

xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1
* averaged bias, its switched resistor as a resistor; the bias_average row
* holds it to the switched one
.include $ROOT/bench/bias_average.spice
xbias vdd vss high vbn vbp degen bias_average

* vcm buffer, opened between its output and its sense input
xvcm vdd vss high vbp vcm vcm_sense vcm_buffer
Vprobe_vcm vcm vcm_sense DC 0 AC 0
Iprobe_vcm 0 vcm DC 0 AC 0

* LNTA with integration switch a0 and the bank A discharge switches closed
xlnta vdd vss high vbn vbp rf_in iout iout vcm low drive gate lnta
Vprobe_lnta drive gate DC 0 AC 0
Iprobe_lnta 0 drive DC 0 AC 0
xsampler vss vcm iout high low low low low low low low high low
+ low high low high ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* LNTA with the running sampler as its average resistance to vcm, beside
* the array with every switch open for the capacitance
Rsource2 rf2 0 50
Cpad2 rf2 0 0.5p
Lchoke2 rf2 choke2 200n
Rchoke2 choke2 0 {w0*200n/30}
xlnta2 vdd vss high vbn vbp rf2 iout2 iout2 vcm low drive2 gate2 lnta
Vprobe_run drive2 gate2 DC 0 AC 0
Iprobe_run 0 drive2 DC 0 AC 0
Rrun iout2 vcm {rrun}
xsampler2 vss vcm iout2 low low low low low low low low high high
+ low high low high ia2_p qa2_p ia2_n qa2_n ib2_p qb2_p ib2_n qb2_n sampler

.control
* vcm buffer: voltage then current injection
alter vprobe_vcm ac = 1
ac dec 40 1k 1g
let vx = v(vcm)
let ix = i(vprobe_vcm)
alter vprobe_vcm ac = 0
alter iprobe_vcm ac = 1
ac dec 40 1k 1g
let vx2 = v(vcm)
let ix2 = i(vprobe_vcm)
let vx1 = ac1.vx
let ix1 = ac1.ix
let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac vcm_crossover_hz when loop_mag=1 fall=1
meas ac vcm_phase find loop_phase at=vcm_crossover_hz
let vcm_dc_gain = loop_mag[0]
let vcm_pm = 180 + vcm_phase
let vcm_crossover_mhz = vcm_crossover_hz / 1e6
echo "vcm_margin_deg = $&vcm_pm"
echo "vcm_dc_gain = $&vcm_dc_gain"
echo "vcm_crossover_mhz = $&vcm_crossover_mhz"
alter iprobe_vcm ac = 0

* LNTA loop, one switch path closed
alter vprobe_lnta ac = 1
ac dec 40 1k 1g
let vx = v(drive)
let ix = i(vprobe_lnta)
alter vprobe_lnta ac = 0
alter iprobe_lnta ac = 1
ac dec 40 1k 1g
let vx2 = v(drive)
let ix2 = i(vprobe_lnta)
let vx1 = ac3.vx
let ix1 = ac3.ix
let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac lnta_crossover_hz when loop_mag=1 fall=1
meas ac lnta_phase find loop_phase at=lnta_crossover_hz
let lnta_dc_gain = loop_mag[0]
let lnta_pm = 180 + lnta_phase
let lnta_crossover_mhz = lnta_crossover_hz / 1e6
echo "lnta_margin_deg = $&lnta_pm"
echo "lnta_dc_gain = $&lnta_dc_gain"
echo "lnta_crossover_mhz = $&lnta_crossover_mhz"
alter iprobe_lnta ac = 0

* LNTA loop, running sampler as Ron + Tf/Cs
alter vprobe_run ac = 1
ac dec 40 1k 1g
let vx = v(drive2)
let ix = i(vprobe_run)
alter vprobe_run ac = 0
alter iprobe_run ac = 1
ac dec 40 1k 1g
let vx2 = v(drive2)
let ix2 = i(vprobe_run)
let vx1 = ac5.vx
let ix1 = ac5.ix
let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac run_crossover_hz when loop_mag=1 fall=1
meas ac run_phase find loop_phase at=run_crossover_hz
let run_dc_gain = loop_mag[0]
let run_pm = 180 + run_phase
let run_crossover_mhz = run_crossover_hz / 1e6
echo "running_margin_deg = $&run_pm"
echo "running_dc_gain = $&run_dc_gain"
echo "running_crossover_mhz = $&run_crossover_mhz"
alter iprobe_run ac = 0

* the smallest of the three margins
let vcm_pm = ac2.vcm_pm
let lnta_pm = ac4.lnta_pm
let worst = vcm_pm
if lnta_pm < worst
  let worst = lnta_pm
end
if run_pm < worst
  let worst = run_pm
end
echo "phase_margin_deg = $&worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
