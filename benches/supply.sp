thermometer DAC supply current bench
* supply and reference, with the block's ground returned through Vss
Vdd vdd 0 {vdd}
Iref vdd iref 2u
Vss vss 0 0

* DWA selections clocked at 8.192 MHz, full swing of the block's own supply
.include supply_inputs.inc

* outputs held at 0.6 V
Voutp outp 0 0.6
Voutn outn 0 0.6

* clock period and start-up periods, written out beside the current
Vperiod period 0 {clock_period}
Vsettle settle 0 {settle_periods}

Xdac vdd vss iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

* start from the bias, as the static bench does
.nodeset v(iref)=0.71 v(xdac.vcas)=0.77

.control
* run 18 clock periods, 2 of start-up and 16 to average
echo "supply: 18 clock periods of DWA selections"
tran 0.5n 2197.265625n

let vss_amps = i(vss)
set wr_vecnames
set wr_singlescale
wrdata supply_waves.txt vss_amps v(period) v(settle)
echo "supply: wrote supply_waves.txt"
.endc
.end
