relaxation oscillator ramp start level bench
* supply, with the reference drawn from it
Vdd vdd 0 {vdd}
Iref vdd iref 2u
Vss vss 0 0

* enable low for 200 ns, then high for eight periods
Ven en 0 pwl(0 0 200n 0 200.1n {vdd})

* clock load
Cclk clk 0 20f

Xrelax vdd vss iref en clk relax_osc

.option reltol=1e-4

.control
echo "relax_start: EN high from 200 ns to 1400 ns"
tran 0.15n 1400n 0 0.15n

* each ramp's level as its phase rises through VDD / 2, on the fourth ramp of either capacitor
let half = v(vdd)[0] / 2
meas tran a_edge when v(xrelax.pa)=half rise=4
meas tran b_edge when v(xrelax.pb)=half rise=4
meas tran a_start find v(xrelax.ra) at=a_edge
meas tran b_start find v(xrelax.rb) at=b_edge
let start_a_mv = (a_start - v(vdd)[0]) * 1000
let start_b_mv = (b_start - v(vdd)[0]) * 1000
print start_a_mv start_b_mv
.endc
.end
