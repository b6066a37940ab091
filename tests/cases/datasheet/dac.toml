# A cut-down DAC configuration for the datasheet tests
include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "static"
deck = "benches/static.sp"
post = "python3 benches/static.py"

[[spec]]
name = "settling_nominal"
figure = "settle.settle_ns"
max = 50
at = {vdd = 1.2}
cell = "dac8"
unit = "ns"
about = "code step to within 0.5 % of full scale at the nominal supply, where the triode switches settle slowest"

[[spec]]
name = "complement_error"
figure = "static.complement_error_pct"
max = 0.1
cell = "dac8"
unit = "%"
about = "largest departure of OUTP + OUTN from its mean over codes 0 to 8, as a share of full scale"

[[spec]]
name = "worst_inl"
figure = "static.max_inl_lsb"
max = 0.02
stretch = true
samples = 2
corners = ["tt", "ss", "ff"]
cell = "dac8"
unit = "LSB"
about = "endpoint max |INL| of the worst sample"

[[spec]]
name = "least_gain"
figure = "static.gain_db"
min = 20
stretch = true
samples = 2
corners = ["tt"]
cell = "dac8"
unit = "dB"
about = "a made-up stretch row whose worst sample is its least"
