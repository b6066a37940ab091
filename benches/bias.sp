thermometer DAC cascode bias operating point at the lowest output
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 2u

* every element steered to OUTP, held at the lowest output of the compliance range
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 {vdd}
Vd6 d6 0 {vdd}
Vd7 d7 0 {vdd}
Voutp outp 0 0.4
Voutn outn 0 0.6

Xdac vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

* start from the bias, as the static bench does
.nodeset v(iref)=0.71 v(xdac.vcas)=0.77
.option reltol=1e-6

.control
op
* node voltages of element 1: bottom segment, top segment, stack, cascode and on switch
let vcas_v = v(xdac.vcas)
let vbn_v = v(iref)
let bottom_vds_v = v(xdac.xarray.n1a)
let top_vds_v = v(xdac.top1) - v(xdac.xarray.n1b)
let stack_v = v(xdac.top1)
let cascode_vds_v = v(xdac.xcs1.com) - v(xdac.top1)
let switch_vds_v = v(outp) - v(xdac.xcs1.com)
print vcas_v vbn_v bottom_vds_v top_vds_v stack_v cascode_vds_v switch_vds_v
.endc
.end
