thermometer DAC switching charge bench
* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 2u

* element 1 steered up for half of each 8.192 MHz clock, the others on OUTN
Vd0 d0 0 pulse(0 {vdd} 20n 100p 100p 60.93515625n 122.0703125n)
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0

* outputs held by ideal sources, first both at 0.6 V
Voutp outp 0 0.6
Voutn outn 0 0.6

Xdac vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 outp outn dac8

.nodeset v(iref)=0.71 v(xdac.vcas)=0.77

* Integrate with Gear's method. The trapezoid rule rings from sample to sample
* on the current of an ideal source that holds a capacitive node, by 0.5 uA here.
.option method=gear

.control
* The second pulse is measured: input crossings at 142.1203125 ns (rise),
* 203.15546875 ns (fall) and 264.190625 ns (next rise).
* OUTP at 0.6, 0.4 and 0.8 V with OUTN opposite about 0.6 V; the tag names the OUTP level
foreach tag 6 4 8
  let opposite = 1.2 - 0.$tag
  alter voutp dc = 0.$tag
  alter voutn dc = $&opposite
  echo "glitch: OUTP at 0.$tag V, OUTN at $&opposite V"
  tran 0.1n 290n

  * differential current and its settled levels before each edge
  let diff = i(voutn) - i(voutp)
  meas tran low_a find diff at=141n
  meas tran high_a find diff at=202n
  let below = diff - low_a
  let above = diff - high_a

  * charge against an ideal step at each input crossing
  meas tran rise_c integ above from=142.1203125n to=203.15546875n
  meas tran fall_c integ below from=203.15546875n to=264.190625n
  let rise_fc_p$tag = rise_c * 1e15
  let fall_fc_p$tag = fall_c * 1e15
  let pulse_fc_p$tag = (rise_c + fall_c) * 1e15
  let step_ua_p$tag = (high_a - low_a) * 1e6

  * common node of element 1 and the cascode-gate rail after each edge
  let com = v(xdac.xcs1.com)
  let rail = v(xdac.vcas)
  meas tran com_high find com at=202n
  meas tran com_low find com at=141n
  meas tran com_min_fall min com from=203n to=223n
  meas tran com_min_rise min com from=142n to=162n
  meas tran rail_min min rail from=142n to=264n
  meas tran rail_max max rail from=142n to=264n
  let com_dip_fall_mv_p$tag = 1000 * (com_high - com_min_fall)
  let com_dip_rise_mv_p$tag = 1000 * (com_low - com_min_rise)
  let rail_swing_mv_p$tag = 1000 * (rail_max - rail_min)
  print step_ua_p$tag rise_fc_p$tag fall_fc_p$tag pulse_fc_p$tag
  print com_dip_rise_mv_p$tag com_dip_fall_mv_p$tag rail_swing_mv_p$tag
end
.endc
.end
