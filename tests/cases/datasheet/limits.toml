# A cut-down DAC specification for the datasheet tests

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.08
temp = 27
params = {inl_limit_lsb = 0.02}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85
res = "high"
cap = "high"
params = {inl_limit_lsb = 0.02}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.08
temp = -40
res = "low"
cap = "low"
params = {inl_limit_lsb = 0.02}

[[spec]]
name = "unit_sigma"
figure = "static.unit_dev"
max = 0.004
samples = 2
statistic = "sigma"
corners = ["tt", "ss", "ff"]
cell = "dac8"
unit = "1"
about = "unit-current sigma(dI/I), element 1 against the mean of all eight, scaled by sqrt(8/7)"

[[spec]]
name = "unit_current"
figure = "static.unit_ua"
min = 1.9
max = 2.1
cell = "dac8"
unit = "uA"
about = "mean unit current from a 2 uA reference, within 5 %"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 50
cell = "dac8"
unit = "ns"
about = "code step to within 0.5 % of full scale, into 1 pF held at 0.6 V through 5 kohm"

[[spec]]
name = "area"
figure = "dac8.area_um2"
max = 15000
unit = "um2"
about = "whole cell with dummies and guard ring (0.015 mm2)"

[[spec]]
name = "loop_sndr_ideal"
figure = "loop.sndr_ideal_db"
stretch = true
samples = 2
corners = ["tt"]
reason = "the converter study runs on the typical corner's samples"
cell = "dac8"
unit = "dB"
about = "in-band SNDR of the third-order CIFB loop with the ideal DAC"

[[spec]]
name = "loop_sndr_dwa"
figure = "loop.sndr_dwa_db"
min = 95
stretch = true
samples = 2
corners = ["tt"]
reason = "the converter study runs on the typical corner's samples"
cell = "dac8"
unit = "dB"
about = "in-band SNDR of the third-order CIFB loop with DWA, worst of 2 samples"
