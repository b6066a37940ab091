thermometer DAC static linearity bench
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 2u

* thermometer code, all low
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0

* outputs held at 0.6 V
Voutp outp 0 0.6
Voutn outn 0 0.6

* INL limit, written out beside the levels
Vlimit limit 0 {inl_limit_lsb}

Xdac vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

* Start each operating point near the bias, so that Newton converges without
* gmin stepping, and tighten reltol so the levels hold to about 1e-15 A.
.nodeset v(iref)=0.71 v(xdac.vcas)=0.77
.option reltol=1e-6

.control
* Keep the results in the constant plot, because each op opens a new plot
* and only the constant plot stays in reach from all of them.
let step = 0
let current = vector(9)
let complement = vector(9)
let threshold = 0

* run code 0
op
echo "static: code 0"
set supply = "$&v(vdd)"
let threshold = v(limit)

* raise one input per code
foreach source vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7
  let current[step] = -i(voutp)
  let complement[step] = -i(voutn)
  setplot const
  let step = step + 1
  alter $source dc = $supply
  op
  echo "static: code $&step"
end
let current[step] = -i(voutp)
let complement[step] = -i(voutn)

* write nine rows for the post script
* The code vector comes first so that it becomes the plot's scale and the
* first column, leaving the levels and the limit as plain columns.
setplot new
let code = vector(9)
let level = const.current
let outn = const.complement
let limit = level * 0 + const.threshold
set wr_vecnames
set wr_singlescale
wrdata static_levels.txt level outn limit
echo "static: wrote static_levels.txt"
.endc
.end
