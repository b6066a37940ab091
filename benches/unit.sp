unit current cell testbench
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd vbn 2u

* reference unit, cascoded like the units, its on switch closing the diode
Xref vbn vbn vdd 0 vcas vbn 0 dac_unit
Xbias vdd vbn vcas 0 dac_bias
Xvcas vcas 0 dac_vcas

* two units under test, outputs held at 0.6 V
Vout1 out1 0 0.6
Vout2 out2 0 0.6
Voutn outn 0 0.6
Xunit1 out1 outn vdd 0 vcas vbn 0 dac_unit
Xunit2 out2 outn vdd 0 vcas vbn 0 dac_unit

.control
op
let current1 = -i(vout1)
let current2 = -i(vout2)
let unit_ua = current1 * 1e6
let unit_dev = sqrt(2) * (current1 - current2) / (current1 + current2)
let vbn_v = v(vbn)
let vcas_v = v(vcas)
print unit_ua unit_dev vbn_v vcas_v

* output swept over the compliance range, 0.6 V at index 20
dc vout1 0.4 0.8 0.01
let swept = -i(vout1)
let unit_change_pct = 100 * (vecmax(swept) - vecmin(swept)) / abs(swept[20])
print unit_change_pct
.endc
.end
