thermometer DAC output compliance bench
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 2u

* every element steered to OUTP first
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 {vdd}
Vd6 d6 0 {vdd}
Vd7 d7 0 {vdd}

* outputs held at 0.6 V, one of them swept
Voutp outp 0 0.6
Voutn outn 0 0.6

Xdac vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

* start from the bias, as the static bench does
.nodeset v(iref)=0.71 v(xdac.vcas)=0.77
.option reltol=1e-6

.control
set wr_vecnames
set wr_singlescale

* sweep OUTP with the full scale on it
echo "compliance: OUTP swept, code 8"
dc voutp 0.4 0.8 0.01
let outp_amps = -i(voutp)
wrdata compliance_outp.txt outp_amps

* steer every element to OUTN and sweep it
foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
  alter $source dc = 0
end
echo "compliance: OUTN swept, code 0"
dc voutn 0.4 0.8 0.01
let outn_amps = -i(voutn)
wrdata compliance_outn.txt outn_amps
echo "compliance: wrote compliance_outp.txt and compliance_outn.txt"
.endc
.end
