* notchrx s11: input match of the LNTA with its pad and choke, one switch path closed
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

xbias vdd vss high vbn vbp bias
xvcm vdd vss high vbp vcm vcm vcm_buffer
xlnta vdd vss high vbn vbp rf_in iout iout vcm low cg_gate cg_gate lnta
xsampler vss vcm iout high low low low low low low low high low
+ low high low high ia_p qa_p ia_n qa_n ib_p qb_p ib_n qb_n sampler

* a second LNTA and sampler with every switch open: the capacitance on iout
* beside Cs, which moves charge between taps (at most 4% of Cs at cap low)
xlnta2 vdd vss high vbn vbp rf2 iout2 iout2 vcm low gate2 gate2 lnta
Rsource2 rf2 0 50
Cpad2 rf2 0 0.5p
Lchoke2 rf2 choke2 200n
Rchoke2 choke2 0 {w0*200n/30}
xsampler2 vss vcm iout2 low low low low low low low low high high
+ low high low high ia2_p qa2_p ia2_n qa2_n ib2_p qb2_p ib2_n qb2_n sampler
Iprobe 0 iout2 DC 0 AC 1

.control
ac lin 1 433.92meg 433.92meg
let iout_cp_ff = 1e15 * imag(1 / v(iout2)) / (2 * pi * 433.92e6)
echo "iout_cp_ff = $&iout_cp_ff"
alter iprobe ac = 0
alter vrf ac = 1
ac dec 60 300meg 600meg
let zin = v(rf_in) / (-i(vrf))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_max_db max s11 from=420e6 to=450e6
let zre = real(zin)
let zim = imag(zin)
meas ac zin_re find zre at=433.92e6
meas ac zin_im find zim at=433.92e6
.endc
.end
