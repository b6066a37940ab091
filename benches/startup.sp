thermometer DAC start-up bench
* supply, with the reference switched on at 20 ns
Vdd vdd 0 {vdd}
Iref vdd iref pwl(0 0 20n 0 20.1n 2u)
Vmark mark 0 pwl(0 0 20n 0 20.1n 1)

* code 8, every element steered to OUTP
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 {vdd}
Vd6 d6 0 {vdd}
Vd7 d7 0 {vdd}

* outputs held at 0.6 V
Voutp outp 0 0.6
Voutn outn 0 0.6

Xdac vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

.control
echo "startup: reference on at 20 ns, code 8, 30 us"
tran 10n 30u

* write the marker and the output currents
let outp_amps = -i(voutp)
let outn_amps = -i(voutn)
set wr_vecnames
set wr_singlescale
wrdata startup_waves.txt v(mark) outp_amps outn_amps
echo "startup: wrote startup_waves.txt"
.endc
.end
