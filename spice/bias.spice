* bias: constant-gm core over the switched resistor

.subckt bias vdd vss en ck vbn vbp
xcore vdd vss en vbn vbp degen bias_core
xresistor vdd vss en ck degen switched_resistor
.ends bias
