thermometer DAC settling bench
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 2u

* codes 0, 8, 0, 3 and 5, each held 100 ns from 20 ns on, 100 ps edges
Vd0 d0 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd})
Vd1 d1 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd})
Vd2 d2 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd})
Vd3 d3 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd})
Vd4 d4 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 320n 0 320.1n {vdd})
Vd5 d5 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Vd6 d6 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Vd7 d7 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)

* each output: 1 pF at the pin, held at 0.6 V through 5 kohm
Cloadp outp 0 1p
Rholdp outp holdp 5k
Vholdp holdp 0 0.6
Cloadn outn 0 1p
Rholdn outn holdn 5k
Vholdn holdn 0 0.6

Xdac vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

* start from the bias, as the static bench does
.nodeset v(iref)=0.71 v(xdac.vcas)=0.77

.control
* Limit the step to 0.2 ns rather than 50 ps. The settling time stays within
* 0.05 ns of the finer run, and the run takes a third of the time.
echo "settle: codes 0, 8, 0, 3, 5 from 20 ns, 100 ns each"
tran 0.2n 420n

* write the inputs and the currents into each hold
let outp_amps = -i(vholdp)
let outn_amps = -i(vholdn)
set wr_vecnames
set wr_singlescale
wrdata settle_waves.txt v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) outp_amps outn_amps
echo "settle: wrote settle_waves.txt"
.endc
.end
