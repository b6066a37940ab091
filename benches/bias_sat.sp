thermometer DAC cascode bias saturation of one unit at the lowest output, schematic only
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
* kit parameters of the three segments and the cascode of element 1, and the bias branch
let seg1_vds_v = @m.xdac.xarray.xe1s1.x1.msky130_fd_pr__nfet_01v8_lvt[vds]
let seg1_vdsat_v = @m.xdac.xarray.xe1s1.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let seg1_vgs_v = @m.xdac.xarray.xe1s1.x1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let seg1_vth_v = @m.xdac.xarray.xe1s1.x1.msky130_fd_pr__nfet_01v8_lvt[vth]
let seg2_vds_v = @m.xdac.xarray.xe1s2.x1.msky130_fd_pr__nfet_01v8_lvt[vds]
let seg2_vdsat_v = @m.xdac.xarray.xe1s2.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let seg2_vgs_v = @m.xdac.xarray.xe1s2.x1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let seg2_vth_v = @m.xdac.xarray.xe1s2.x1.msky130_fd_pr__nfet_01v8_lvt[vth]
let seg3_vds_v = @m.xdac.xarray.xe1s3.x1.msky130_fd_pr__nfet_01v8_lvt[vds]
let seg3_vdsat_v = @m.xdac.xarray.xe1s3.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let seg3_vgs_v = @m.xdac.xarray.xe1s3.x1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let seg3_vth_v = @m.xdac.xarray.xe1s3.x1.msky130_fd_pr__nfet_01v8_lvt[vth]
let cascode_vds_v = @m.xdac.xcs1.x1.msky130_fd_pr__nfet_01v8_lvt[vds]
let cascode_vdsat_v = @m.xdac.xcs1.x1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_vgs_v = @m.xdac.xcs1.x1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let cascode_vth_v = @m.xdac.xcs1.x1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vcas_v = v(xdac.vcas)
let diode_ua = @m.xdac.xvcas.x1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let copy_ua = @m.xdac.xbias.x3.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let pb_v = v(xdac.xbias.pb)
print vcas_v diode_ua copy_ua pb_v seg1_vds_v seg1_vdsat_v seg1_vgs_v seg1_vth_v seg2_vds_v seg2_vdsat_v seg2_vgs_v seg2_vth_v seg3_vds_v seg3_vdsat_v seg3_vgs_v seg3_vth_v cascode_vds_v cascode_vdsat_v cascode_vgs_v cascode_vth_v
.endc
.end
