relaxation oscillator power-up bench
* supply ramped from 0 V to {vdd} in 100 ns, with the reference drawn from it
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref 2u
Vss vss 0 0

* enable held low throughout
Ven en 0 0

* clock load
Cclk clk 0 20f

Xrelax vdd vss iref en clk relax_osc

.option reltol=1e-4

.control
echo "relax_powerup: supply ramp of 100 ns with EN low, 1000 ns in all"
tran 0.2n 1000n 0 0.2n

set wr_vecnames
set wr_singlescale
wrdata relax_powerup.txt v(clk) v(vdd)
echo "relax_powerup: wrote relax_powerup.txt"
.endc
.end
