relaxation oscillator supply sensitivity bench
* supply moved by the offset of each run, with the reference drawn from it
.param offset=0
Vdd vdd 0 {vdd + offset}
Iref vdd iref 2u
Vss vss 0 0

* enable low for 200 ns, then high for the latest start of 1000 ns and 13 periods at 6.144 MHz
Ven en 0 pwl(0 0 200n 0 200.1n {vdd + offset})

* clock load
Cclk clk 0 20f

Xrelax vdd vss iref en clk relax_osc

* step and tolerance as in the relax bench
.option reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* 50 mV below the supply
echo "relax_supply: VDD - 50 mV, EN high from 200 ns to 3320 ns"
alterparam offset=-0.05
reset
tran 0.15n 3320n 0 0.15n
let supply_amps = -i(vdd)
wrdata relax_supply_low.txt v(clk) v(en) v(vdd) supply_amps
echo "relax_supply: wrote relax_supply_low.txt"

* at the supply
echo "relax_supply: VDD, EN high from 200 ns to 3320 ns"
alterparam offset=0
reset
tran 0.15n 3320n 0 0.15n
let supply_amps = -i(vdd)
wrdata relax_supply_nominal.txt v(clk) v(en) v(vdd) supply_amps
echo "relax_supply: wrote relax_supply_nominal.txt"

* 50 mV above the supply
echo "relax_supply: VDD + 50 mV, EN high from 200 ns to 3320 ns"
alterparam offset=0.05
reset
tran 0.15n 3320n 0 0.15n
let supply_amps = -i(vdd)
wrdata relax_supply_high.txt v(clk) v(en) v(vdd) supply_amps
echo "relax_supply: wrote relax_supply_high.txt"
.endc
.end
