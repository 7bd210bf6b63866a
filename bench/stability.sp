* notchrx stability: loop gain of the vcm buffer and of the LNTA common-mode loop
* Each loop is opened by a Tian probe (a 0 V source in series and a current
* source beside it): the vcm buffer at its sense input, the LNTA loop at its
* OTA output. Both loops carry their real loads: the sampler
* with integration switch a0 and the bank A discharge switches closed, which
* gives iout the 200 to 300 ohm path to vcm that the sampler averages to while
* it runs (Tf/Cs is 250 ohm).
.param w0={2*3.14159265*433.92e6}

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
xbias vdd vss high vbn vbp bias

* vcm buffer, opened between its output and its sense input
xvcm vdd vss high vbp vcm vcm_sense vcm_buffer
Vprobe_vcm vcm vcm_sense DC 0 AC 0
Iprobe_vcm 0 vcm DC 0 AC 0

* LNTA, opened between its OTA output and the common-gate gate: every path of
* the loop, through the sense input and through vcm, passes there
xlnta vdd vss high vbn vbp rf_in iout iout vcm low drive gate lnta
Vprobe_lnta drive gate DC 0 AC 0
Iprobe_lnta 0 drive DC 0 AC 0

xsampler vss vcm iout high low low low low low low low high low
+ low high low high ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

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
echo "vcm_margin_deg = $&vcm_pm"
echo "vcm_dc_gain = $&vcm_dc_gain"
let vcm_crossover_mhz = vcm_crossover_hz / 1e6
echo "vcm_crossover_mhz = $&vcm_crossover_mhz"
alter iprobe_vcm ac = 0

* LNTA loop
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

echo "lnta_margin_deg = $&lnta_pm"
echo "lnta_dc_gain = $&lnta_dc_gain"
let lnta_crossover_mhz = lnta_crossover_hz / 1e6
echo "lnta_crossover_mhz = $&lnta_crossover_mhz"
let vcm_pm = ac2.vcm_pm
let worst = vcm_pm
if lnta_pm < vcm_pm
  let worst = lnta_pm
end
echo "phase_margin_deg = $&worst"
.endc
.end
