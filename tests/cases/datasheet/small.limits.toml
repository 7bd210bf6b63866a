# A small limits file for tests/datasheet.test
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "conv_gain"
figure = "frontend.gain_db"
min = 22
unit = "dB"
about = "Conversion gain at 437.31 MHz and -60 dBm"

[[spec]]
name = "active_power"
figure = "frontend.power_mw"
max = 15
unit = "mW"
corners = ["tt"]
reason = "stated at typical"
about = "Active power at typical, 1.8 V, 27 C"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
min = -1
max = 1
unit = "dB"
about = "Model conversion gain less transistor conversion gain, same corner"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 10
unit = "dB"
stretch = true
about = "DSB noise figure, an estimate from .noise plus kT/C"

[[spec]]
name = "core_area"
figure = "$array.area_um2"
unit = "um2"
stretch = true
about = "Area of the drawn sampling array"
