# A small configuration for tests/datasheet.test
include = "signoff/small.limits.toml"

[vars]
array = "sampler"

[library]
cells = [
    "lnta", "sampler",
]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "frontend"
deck = "bench/frontend.sp"
minutes = 60

[[bench]]
name = "mismatch"
deck = "bench/mismatch.sp"

[[bench]]
name = "noise"
deck = "bench/noise.sp"

[[bench]]
name = "s11"
deck = "bench/s11.sp"

[[spec]]
name = "mismatch_gain"
figure = "mismatch.gain_db"
min = 22
unit = "dB"
samples = 2
corners = ["tt", "ff_hot"]
reason = "the corners of the mismatch run"
about = "Conversion gain at 437.31 MHz and -60 dBm in every mismatch sample"

[[spec]]
name = "rout_supply"
figure = "s11.rout_kohm"
min = 20
unit = "kohm"
corners = ["ff_hot"]
at = {vdd = [1.62, 1.98]}
reason = "fast and hot over the supply range"
about = "LNTA output resistance at ff and 125 C over 1.62 to 1.98 V"
