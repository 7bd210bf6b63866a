* bias: constant-gm core over the switched resistor

.subckt bias vdd vss en ck vbn vbp
* the resistor holds the core off until it has seen the clock
xcore vdd vss core_en vbn vbp degen bias_core
xresistor vdd vss en ck degen core_en switched_resistor
.ends bias
