* notchrx noise: DSB noise figure, an estimate from .noise plus kT/C
* ngspice has no periodic noise analysis, so the sampled front end is estimated
* from three parts, each stated:
*   F_lnta: the LNTA's noise factor at 433.92 MHz from .noise, its output
*           current into a large noiseless capacitor standing for Cs: the
*           switches' own noise is left out, because in series with the
*           cascoded output it moves no charge
*   kT/C:   reset noise of the two capacitors of one differential output,
*           2kT/Cs, against the source noise that the charge sampler passes,
*           kT*Rs * 2*(Gm/Cs)^2*Tf (Parseval on the four taps of I)
*   readout: the followers' own noise on 0.5 pF, from .noise of one readout,
*           two per differential output
* The sum is DSB (the source noise of both sidebands is counted).
.param w0={2*3.14159265*433.92e6} cs=2.3p tf={1/(4*433.92e6)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

Vrf emf 0 DC 0 AC 1
Rsource emf rf_in 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {w0*200n/30}

xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1
* averaged bias, its switched resistor as a resistor; the bias_average row
* holds it to the switched one
.include $ROOT/bench/bias_average.spice
xbias vdd vss high vbn vbp degen bias_average
xvcm vdd vss high vbp vcm vcm vcm_buffer
xlnta vdd vss high vbn vbp rf_in iout iout vcm low gate gate lnta
Vshort iout integrate DC 0
Cintegrate integrate 0 100p

* one readout on a held level near vcm plus the lift, into the ADC load
Vhold hold 0 DC 1.05 AC 1

* temperature in kelvin, read by the estimate below
Bkelvin kelvin 0 V = temper + 273.15
xro vdd vss vbn hold ro_out readout
Cadc ro_out 0 0.5p

.control
op
let kelvin = v(kelvin)
ac lin 1 433.92meg 433.92meg
* short-circuit Gm, the current into Cs per pin volt: the input conductance
* would count the signal current lost at the fold node as well
let gm = mag(i(vshort) / v(rf_in))
noise v(iout) vrf lin 1 433.92meg 433.92meg
noise v(ro_out) vhold dec 20 1meg 20g
let kt = 1.380649e-23 * op1.kelvin
let gm = ac1.gm
let f_lnta = noise1.inoise_spectrum^2 / (4 * kt * 50)
let source_var = kt * 50 * 2 * (gm / 2.3e-12)^2 * 576.13e-12
let f_ktc = 2 * kt / 2.3e-12 / source_var
let f_readout = 2 * noise3.onoise_total^2 / source_var
let nf = 10 * log10(f_lnta + f_ktc + f_readout)
let gm_ms = 1e3 * gm
let nf_lnta_db = 10 * log10(f_lnta)
echo "gm_ms = $&gm_ms"
echo "nf_lnta_db = $&nf_lnta_db"
echo "f_ktc = $&f_ktc"
echo "f_readout = $&f_readout"
echo "nf_db = $&nf"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
