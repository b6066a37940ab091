switch common-node dip testbench
* supply, reference and cascode bias
Vdd vdd 0 {vdd}
Iref vdd vbn 2u
Xref vbn vbn vdd 0 vcas vbn 0 dac_unit
Xbias vdd vbn vcas 0 dac_bias
Xvcas vcas 0 dac_vcas

* input step, up at 5 ns and down at 45 ns
Vd d 0 pulse(0 {vdd} 5n 100p 100p 40n 80n)

* one unit on the driver and one on a plain inverter pair, outputs held at 0.6 V
Xdrv d swp swn vdd 0 dac_drv
Xplain d plain_swp plain_swn vdd 0 plain_pair
Vp1 outp1 0 0.6
Vn1 outn1 0 0.6
Vp2 outp2 0 0.6
Vn2 outn2 0 0.6
Xu1 outp1 outn1 swp swn vcas vbn 0 dac_unit
Xu2 outp2 outn2 plain_swp plain_swn vcas vbn 0 dac_unit

* plain inverter pair: SWN from D, SWP from SWN
.subckt plain_pair D SWP SWN VDD VSS
X1 SWN D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X2 SWN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X3 SWP SWN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X4 SWP SWN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.control
tran 5p 85n

* common node before the step and its lowest point after each edge
let com1 = v(xu1.xcascsw.com)
let com2 = v(xu2.xcascsw.com)
meas tran driver_com0 find com1 at=4.9n
meas tran driver_low_rise min com1 from=5n to=25n
meas tran driver_low_fall min com1 from=45n to=65n
meas tran plain_com0 find com2 at=4.9n
meas tran plain_low_rise min com2 from=5n to=25n
meas tran plain_low_fall min com2 from=45n to=65n

* gate voltage where the two gates cross on each edge
meas tran driver_cross_rise_v find v(swp) when v(swp)=v(swn) cross=1
meas tran driver_cross_fall_v find v(swp) when v(swp)=v(swn) cross=2
meas tran plain_cross_rise_v find v(plain_swp) when v(plain_swp)=v(plain_swn) cross=1
meas tran plain_cross_fall_v find v(plain_swp) when v(plain_swp)=v(plain_swn) cross=2

let driver_dip_rise_mv = 1000 * (driver_com0 - driver_low_rise)
let driver_dip_fall_mv = 1000 * (driver_com0 - driver_low_fall)
let plain_dip_rise_mv = 1000 * (plain_com0 - plain_low_rise)
let plain_dip_fall_mv = 1000 * (plain_com0 - plain_low_fall)
print driver_dip_rise_mv driver_dip_fall_mv plain_dip_rise_mv plain_dip_fall_mv
print driver_cross_rise_v driver_cross_fall_v plain_cross_rise_v plain_cross_fall_v
.endc
.end
