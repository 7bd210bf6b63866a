* notchrx model bench: the blocks' parameters for the real-number model
.param w0={2*3.14159265*433.92e6}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1

* averaged bias, its switched resistor as a resistor; the bias_average row
* holds it to the switched one
.include $ROOT/bench/bias_average.spice
xbias vdd vss high vbn vbp degen bias_average
xvcm vdd vss high vbp vcm vcm vcm_buffer

* pin impedance: LNTA with pad and choke, one switch path closed
Vrf emf 0 DC 0 AC 0
Rsource emf rf_in 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {w0*200n/30}
xlnta vdd vss high vbn vbp rf_in iout iout vcm low cg_gate cg_gate lnta
xsampler vss vcm iout high low low low low low low low high low
+ low high low high ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* Cp: iout with every switch open
xlnta2 vdd vss high vbn vbp rf2 iout2 iout2 vcm low gate2 gate2 lnta
Rsource2 rf2 0 50
Cpad2 rf2 0 0.5p
Lchoke2 rf2 choke2 200n
Rchoke2 choke2 0 {w0*200n/30}
xsampler2 vss vcm iout2 low low low low low low low low high high
+ low high low high ia2_p qa2_p ia2_n qa2_n ib2_p qb2_p ib2_n qb2_n sampler
Iprobe2 0 iout2 DC 0 AC 1

* Gm: iout into 1 nF, a short at the carrier that leaves the loop in control
xlnta3 vdd vss high vbn vbp rf3 iout3 iout3 vcm low gate3 gate3 lnta
Vrf3 emf3 0 DC 0 AC 0
Rsource3 emf3 rf3 50
Cpad3 rf3 0 0.5p
Lchoke3 rf3 choke3 200n
Rchoke3 choke3 0 {w0*200n/30}
Vshort3 iout3 short3 DC 0
Cshort3 short3 0 1n

* Rout: the LNTA alone
xlnta4 vdd vss high vbn vbp rf4 iout4 iout4 vcm low gate4 gate4 lnta
Rsource4 rf4 0 50
Cpad4 rf4 0 0.5p
Lchoke4 rf4 choke4 200n
Rchoke4 choke4 0 {w0*200n/30}
Iprobe4 0 iout4 DC 0 AC 1

* switch Ron: 10 mV across integration switch a0 at vcm
Biout5 iout5 0 V = v(vcm)
Btop5 top5_src 0 V = v(vcm) + 0.01
Vmeter5 top5_src top5 DC 0
xsampler5 vss vcm iout5 high low low low low low low low low low
+ low high low high top5 qa5_p ia5_n qa5_n ib5_p qb5_p ib5_n qb5_n sampler
Rtie5_1 qa5_p vcm 1g
Rtie5_2 ia5_n vcm 1g
Rtie5_3 qa5_n vcm 1g
Rtie5_4 ib5_p vcm 1g
Rtie5_5 qb5_p vcm 1g
Rtie5_6 ib5_n vcm 1g
Rtie5_7 qb5_n vcm 1g

* Cs while integrating: a top plate at vcm, bottom plate on vss, its follower and load
xsampler6 vss vcm iout6 low low low low low low low low low low
+ low high low high top6 qa6_p ia6_n qa6_n ib6_p qb6_p ib6_n qb6_n sampler
Rbias6 top6 vcm 1g
Iprobe6 0 top6 DC 0 AC 1
xro6 vdd vss vbn top6 out6 readout
Cadc6 out6 0 0.5p
Rtie6_0 iout6 vcm 1g
Rtie6_1 qa6_p vcm 1g
Rtie6_2 ia6_n vcm 1g
Rtie6_3 qa6_n vcm 1g
Rtie6_4 ib6_p vcm 1g
Rtie6_5 qb6_p vcm 1g
Rtie6_6 ib6_n vcm 1g
Rtie6_7 qb6_n vcm 1g

* Cs while held: bottom plate lifted to a copy of vcm that carries the AC
* source of the lift ratio, top plate at the hold level
Ecopy7 vcm7_dc 0 vcm 0 1
Vlift7 vcm7 vcm7_dc DC 0 AC 0
xsampler7 vss vcm7 iout7 low low low low low low low low low low
+ high low low high top7 qa7_p ia7_n qa7_n ib7_p qb7_p ib7_n qb7_n sampler
Vhold7 hold7 0 DC 1.0
Rbias7 top7 hold7 1g
Iprobe7 0 top7 DC 0 AC 0
xro7 vdd vss vbn top7 out7 readout
Cadc7 out7 0 0.5p
Rtie7_0 iout7 vcm 1g
Rtie7_1 qa7_p hold7 1g
Rtie7_2 ia7_n hold7 1g
Rtie7_3 qa7_n hold7 1g
Rtie7_4 ib7_p vcm 1g
Rtie7_5 qb7_p vcm 1g
Rtie7_6 ib7_n vcm 1g
Rtie7_7 qb7_n vcm 1g

* readout into its ADC load, gate set around the hold level
Vgate9 gate9 0 DC 1.0
xro9 vdd vss vbn gate9 out9 readout
Cadc9 out9 0 0.5p

.control
set wr_vecnames
set wr_singlescale
op
let vcm_v = v(vcm)
let ron_ohm = 0.01 / i(vmeter5)
set vcm_value = $&vcm_v
echo "vcm_v = $&vcm_v"
echo "ron_ohm = $&ron_ohm"

* Cp on iout at the carrier
ac lin 1 433.92meg 433.92meg
let cp_ff = 1e15 * imag(1 / v(iout2)) / (2 * pi * 433.92e6)
echo "cp_ff = $&cp_ff"

* Cs at 10 MHz, where the bottom plate switch's resistance does not show
ac lin 1 10meg 10meg
let cs_pf = 1e12 * imag(1 / v(top6)) / (2 * pi * 10e6)
echo "cs_pf = $&cs_pf"

* output resistance at the window rate
ac lin 1 108.48meg 108.48meg
let rout_kohm = 1e-3 / real(1 / v(iout4))
echo "rout_kohm = $&rout_kohm"

* and at the carrier and eight times it, for the fold node's branch
ac lin 1 433.92meg 433.92meg
let rout_rf_kohm = 1e-3 / real(1 / v(iout4))
let cout_ff = 1e15 * imag(1 / v(iout4)) / (2 * pi * 433.92e6)
echo "rout_rf_kohm = $&rout_rf_kohm"
echo "cout_ff = $&cout_ff"
ac lin 1 3.47136g 3.47136g
let rout_high_kohm = 1e-3 / real(1 / v(iout4))
echo "rout_high_kohm = $&rout_high_kohm"

* short-circuit Gm at the beat's tone
alter iprobe2 ac = 0
alter iprobe4 ac = 0
alter iprobe6 ac = 0
alter iprobe7 ac = 0
alter vrf3 ac = 1
ac lin 1 437.31meg 437.31meg
let gm_ms = 1e3 * mag(i(vshort3) / v(rf3))
echo "gm_ms = $&gm_ms"
alter vrf3 ac = 0

* pin impedance at the beat's tone and at the two-tone frequencies
alter vrf ac = 1
ac lin 1 437.31meg 437.31meg
let zpin = v(rf_in) / (-i(vrf))
let zpin_re = real(zpin)
let zpin_im = imag(zpin)
echo "zpin_437_re = $&zpin_re"
echo "zpin_437_im = $&zpin_im"
ac lin 1 440meg 440meg
let zpin = v(rf_in) / (-i(vrf))
let zpin_re = real(zpin)
let zpin_im = imag(zpin)
echo "zpin_440_re = $&zpin_re"
echo "zpin_440_im = $&zpin_im"
ac lin 1 445meg 445meg
let zpin = v(rf_in) / (-i(vrf))
let zpin_re = real(zpin)
let zpin_im = imag(zpin)
echo "zpin_445_re = $&zpin_re"
echo "zpin_445_im = $&zpin_im"
alter vrf ac = 0

* the lift: share of vcm that reaches a floating top plate, and its level
alter vlift7 ac = 1
ac lin 1 10meg 10meg
let lift_ratio = real(v(top7))
let hold_v = $vcm_value * (1 + lift_ratio)
set hold_value = $&hold_v
echo "lift_ratio = $&lift_ratio"
echo "hold_v = $&hold_v"
alter vlift7 ac = 0

* Cs while held, at that level
alter vhold7 dc = $hold_value
alter iprobe7 ac = 1
ac lin 1 10meg 10meg
let cs_hold_pf = 1e12 * imag(1 / v(top7)) / (2 * pi * 10e6)
echo "cs_hold_pf = $&cs_hold_pf"

* follower level and slope at the hold level
let gate_low = $hold_value - 0.01
let gate_high = $hold_value + 0.01
set gate_high_value = $&gate_high
alter vgate9 dc = $&gate_low
op
let out = v(out9)
set out_low = $&out
alter vgate9 dc = $gate_high_value
op
let out_high = v(out9)
let out_low = $out_low
let readout_gain = (out_high - out_low) / 0.02
let readout_level_v = 0.5 * (out_high + out_low)
echo "readout_gain = $&readout_gain"
echo "readout_level_v = $&readout_level_v"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
