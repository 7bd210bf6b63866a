* notchrx model bench: LNTA cubic term from two tones on the pin
* Tones at 440 and 445 MHz of $AMPLITUDE volts each drive the pin directly, so the
* pin voltage is exactly the model's input. iout goes into 1 nF, a short at the
* carrier, and the window from 20 ns to 220 ns holds whole cycles of every tone
* and third-order product.
.param amplitude=$AMPLITUDE w1={2*3.14159265358979*440e6} w2={2*3.14159265358979*445e6}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
xtie vss vss vbench vbench high low sky130_fd_sc_hd__conb_1

* averaged bias, its switched resistor as a resistor; the bias_average row
* holds it to the switched one
.include $ROOT/bench/bias_average.spice
xbias vdd vss high vbn vbp degen bias_average
xvcm vdd vss high vbp vcm vcm vcm_buffer

Bpin pin 0 V = amplitude * (sin(w1 * time) + sin(w2 * time))
xlnta vdd vss high vbn vbp pin iout iout vcm low gate gate lnta
Vshort iout short DC 0
Cshort short 0 1n

.save v(pin) i(vshort)
.control
set wr_vecnames
set wr_singlescale
tran 4p 220n 18n
wrdata cubic.dat v(pin) i(vshort)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
