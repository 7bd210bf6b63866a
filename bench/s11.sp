* notchrx s11: input match, short-circuit Gm, output resistance and capacitance of the LNTA
.param w0={2*3.14159265*433.92e6}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* antenna port: 50 ohm, pad, choke with Q 30
Vrf emf 0 DC 0 AC 0
Rsource emf rf_in 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {w0*200n/30}

* controls at their sampling levels through kit cells: bias on, clear off,
* integration switch a0 and the bank A discharge switches closed
xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1

* averaged bias, its switched resistor as a resistor; the bias_average row
* holds it to the switched one
.include $ROOT/bench/bias_average.spice
xbias vdd vss high vbn vbp degen bias_average
xvcm vdd vss high vbp vcm vcm vcm_buffer
xlnta vdd vss high vbn vbp rf_in iout iout vcm low cg_gate cg_gate lnta
xsampler vss vcm iout high low low low low low low low high low
+ low high low high ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* every switch open: the capacitance on iout beside Cs, which moves charge
* between taps (at most 4% of Cs at cap low)
xlnta2 vdd vss high vbn vbp rf2 iout2 iout2 vcm low gate2 gate2 lnta
Rsource2 rf2 0 50
Cpad2 rf2 0 0.5p
Lchoke2 rf2 choke2 200n
Rchoke2 choke2 0 {w0*200n/30}
xsampler2 vss vcm iout2 low low low low low low low low high high
+ low high low high ia2_p qa2_p ia2_n qa2_n ib2_p qb2_p ib2_n qb2_n sampler
Iprobe 0 iout2 DC 0 AC 1

* short-circuit Gm: iout into 1 nF, which is a short at the carrier but
* leaves the common-mode loop holding the DC level
xlnta3 vdd vss high vbn vbp rf3 iout3 iout3 vcm low gate3 gate3 lnta
Vrf3 emf3 0 DC 0 AC 0
Rsource3 emf3 rf3 50
Cpad3 rf3 0 0.5p
Lchoke3 rf3 choke3 200n
Rchoke3 choke3 0 {w0*200n/30}
Vshort iout3 short3 DC 0
Cshort short3 0 1n

* the LNTA alone: its own output resistance and capacitance
xlnta4 vdd vss high vbn vbp rf4 iout4 iout4 vcm low gate4 gate4 lnta
Rsource4 rf4 0 50
Cpad4 rf4 0 0.5p
Lchoke4 rf4 choke4 200n
Rchoke4 choke4 0 {w0*200n/30}
Iprobe4 0 iout4 DC 0 AC 1

.control
op

* headroom: Vds over Vdsat of the devices whose drains are on iout, then of
* the rest of the signal path
let mc = @m.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ml2 = abs(@m.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mcg = @m.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mfc = abs(@m.xlnta.xmfc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlnta.xmfc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mf = abs(@m.xlnta.xmf.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlnta.xmf.msky130_fd_pr__pfet_01v8[vdsat])
let ml1 = abs(@m.xlnta.xml1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlnta.xml1.msky130_fd_pr__pfet_01v8[vdsat])
let iout_margin_mv = 1e3 * mc
if ml2 < mc
  let iout_margin_mv = 1e3 * ml2
end
let stack_margin_mv = 1e3 * mcg
if mfc * 1e3 < stack_margin_mv
  let stack_margin_mv = 1e3 * mfc
end
if mf * 1e3 < stack_margin_mv
  let stack_margin_mv = 1e3 * mf
end
if ml1 * 1e3 < stack_margin_mv
  let stack_margin_mv = 1e3 * ml1
end
let mc_mv = 1e3 * mc
let ml2_mv = 1e3 * ml2
let mcg_mv = 1e3 * mcg
let mfc_mv = 1e3 * mfc
let mf_mv = 1e3 * mf
let ml1_mv = 1e3 * ml1
let iout_dc_v = v(iout)
let vcm_dc_v = v(vcm)
let lnta_ma = 1e3 * @m.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
let cascode_ma = 1e3 * @m.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
echo "margin_mc_mv = $&mc_mv"
echo "margin_ml2_mv = $&ml2_mv"
echo "margin_mcg_mv = $&mcg_mv"
echo "margin_mfc_mv = $&mfc_mv"
echo "margin_mf_mv = $&mf_mv"
echo "margin_ml1_mv = $&ml1_mv"
echo "iout_margin_mv = $&iout_margin_mv"
echo "stack_margin_mv = $&stack_margin_mv"
echo "iout_dc_v = $&iout_dc_v"
echo "vcm_dc_v = $&vcm_dc_v"
echo "lnta_ma = $&lnta_ma"
echo "cascode_ma = $&cascode_ma"

* iout capacitance, with the sampler and of the LNTA alone
ac lin 1 433.92meg 433.92meg
let iout_cp_ff = 1e15 * imag(1 / v(iout2)) / (2 * pi * 433.92e6)
let iout_cp_lnta_ff = 1e15 * imag(1 / v(iout4)) / (2 * pi * 433.92e6)
echo "iout_cp_ff = $&iout_cp_ff"
echo "iout_cp_lnta_ff = $&iout_cp_lnta_ff"

* output resistance at the window rate, common-mode loop included
ac lin 1 108.48meg 108.48meg
let rout_kohm = 1e-3 / real(1 / v(iout4))
echo "rout_kohm = $&rout_kohm"

* short-circuit Gm, current per pin volt
alter iprobe ac = 0
alter iprobe4 ac = 0
alter vrf3 ac = 1
ac lin 1 433.92meg 433.92meg
let gm_ms = 1e3 * mag(i(vshort) / v(rf3))
echo "gm_ms = $&gm_ms"
alter vrf3 ac = 0

alter vrf ac = 1
ac dec 60 300meg 600meg
let zin = v(rf_in) / (-i(vrf))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_max_db max s11 from=420e6 to=450e6
let zre = real(zin)
let zim = imag(zin)
meas ac zin_re find zre at=433.92e6
meas ac zin_im find zim at=433.92e6
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
