relaxation oscillator clock bench
* supply, with the reference drawn from it so that the supply current includes it
Vdd vdd 0 {vdd}
Iref vdd iref 2u
Vss vss 0 0

* enable low for 200 ns, high for the latest start of 1000 ns and 13 periods at 6.144 MHz, then low for 400 ns
Ven en 0 pwl(0 0 200n 0 200.1n {vdd} 3320n {vdd} 3320.1n 0)

* clock load
Cclk clk 0 20f

Xrelax vdd vss iref en clk relax_osc

* Hold the step to 0.15 ns and reltol to 1e-4, the settings of the ring bench, because at the default reltol
* the error of each step adds to the phase of the clock.
.option reltol=1e-4

.control
echo "relax: EN high from 200 ns to 3320 ns, 3720 ns in all"
tran 0.15n 3720.1n 0 0.15n

let supply_amps = -i(vdd)
set wr_vecnames
set wr_singlescale
wrdata relax_waves.txt v(clk) v(en) v(vdd) supply_amps
echo "relax: wrote relax_waves.txt"
.endc
.end
