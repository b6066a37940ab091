Ring oscillator
===============

``ring_osc`` is the current-starved LVT ring that clocks the converter at 8.192 MHz. Three starved stages charge and discharge a MiM capacitor each with a copy of the 2 uA reference. A weak inverter of L 3 um squares each capacitor ramp before it drives the next stage, so every starved stage switches on a fast edge. The third ramp is squared by the enable gate, a NAND with ``EN`` followed by an inverter, which closes the ring with an odd count of inversions. While ``EN`` is low the gate holds its output high, so every capacitor is charged, every restored node is low and ``CLK`` is low. The first ``EN`` edge starts the first ramp at once. ``CLK`` is buffered by four inverters from the first restored node.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDD``
     - supply
     - 1.2 V nominal, 1.08 V for the corners
   * - ``VSS``
     - supply
     - ground and substrate
   * - ``IREF``
     - input
     - 2 uA reference current, sunk by the reference diode
   * - ``EN``
     - input
     - high runs the clock, low stops it with ``CLK`` low
   * - ``CLK``
     - output
     - full-swing clock into 20 fF

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - W / L (um)
     - Role
   * - NMOS reference diode and its copy
     - ``XN0``, ``XN1``
     - 4 / 8
     - the copy feeds the PMOS bias diode
   * - PMOS bias diode
     - ``XP0``
     - 8 / 4
     - gate of the PMOS starvers (``PB``)
   * - starvers
     - ``XNS1`` to ``XNS3``, ``XPS1`` to ``XPS3``
     - 4 / 8 and 8 / 4
     - 1:1 copies of the reference into each stage
   * - starved inverters
     - ``XNI1`` to ``XNI3``, ``XPI1`` to ``XPI3``
     - 0.42 / 0.35 and 0.84 / 0.35
     - switch the stage current onto its capacitor
   * - node capacitors
     - ``XC1`` to ``XC3``
     - 4.8 x 4.8 MiM
     - about 50 fF each
   * - restoring inverters and enable NAND
     - ``XNR``, ``XPR``, ``XNG``, ``XPG``
     - 0.42 / 3 (NAND pull-down 0.84 / 3)
     - square the ramps
   * - enable inverter and output buffer
     - ``XNA1``, ``XPA1``, ``XNB1`` to ``XPB4``
     - 0.42 / 0.35 and 0.84 / 0.35, last stage twice that
     - drive ``CLK``

Supply compensation
-------------------

A starved stage's ramp takes C x VDD / 2I to reach the next stage's trip point, so the ramps alone make the frequency fall with VDD. The restoring inverters add a delay of their own that falls as VDD rises, because their drive grows with it. With L 3 um and 50 fF the two balance near 0 %/V at the three corners. No resistor share is used.

The reason lies in the plain ring of the plan. There the slow ramp of each node drives the next stage's inverter directly. While the ramp crosses the band where both inverter devices are on, both starvers conduct and the output hardly moves, and that band is VDD - Vtn - abs(Vtp) wide. The time spent in it grows with VDD, most where the thresholds are lowest, so the plain ring fell by 143 %/V at ff, 85 C and rose by 44 %/V at ss, -40 C, where the band is closed and the PMOS starvers run out of headroom. A resistor share from VDD into the reference diode moves every corner by about the same +65 to +75 %/V, so it cannot bring both crossings inside 30 %/V.

Schematic study
---------------

The three forms were run side by side with ``signoff sim benches/ring_design.toml ring ring_supply --schematic --corner tt,ss,ff,ss_cold,ff_hot --at vdd=1.08,1.2``, with ``-D schematic=benches/ring_study/plain.spice`` and ``-D schematic=benches/ring_study/resistor.spice`` for the plan's forms, on commit 05e3da4. The plain form is five starved stages, the first a NAND with ``EN``, 4.5 x 4.5 um MiM per node, and a starved inverter and two inverters as its buffer. The resistor form adds 104 um of xhigh_po (8 segments of 13 um, about 760 kohm) from ``VDD`` into the reference diode, with 5.4 x 5.4 um MiM. Both use the bias and starvers of ``ring_osc``. The crossings are ss at -40 C with R and C low and ff at 85 C with R and C high. The sensitivity is given with its sign, (f(VDD + 50 mV) - f(VDD - 50 mV)) / f / 0.1 V at 1.08 V, where the row takes its magnitude.

.. list-table::
   :header-rows: 1

   * - Form, corner
     - f at 1.08 V (MHz)
     - f at 1.2 V (MHz)
     - duty (%)
     - sensitivity (%/V)
     - supply at 1.2 V (uA)
     - start (ns)
   * - plain, tt
     - 9.572
     - 8.605
     - 54.1
     - -51.8
     - 7.47
     - 45
   * - plain, ss
     - 7.918
     - 7.360
     - 53.8
     - -27.7
     - 7.25
     - 54
   * - plain, ff
     - 11.470
     - 10.089
     - 54.3
     - -64.7
     - 7.60
     - 37
   * - plain, ss -40 C
     - 9.223
     - 9.468
     - 53.0
     - +43.8
     - 6.63
     - 48
   * - plain, ff 85 C
     - 7.634
     - 6.405
     - 53.3
     - -142.7
     - 9.05
     - 54
   * - resistor, tt
     - 7.996
     - 7.888
     - 53.4
     - +13.9
     - 9.52
     - 55
   * - resistor, ss
     - 6.420
     - 6.438
     - 53.1
     - +26.8
     - 8.94
     - 69
   * - resistor, ff
     - 9.973
     - 9.774
     - 53.5
     - +11.1
     - 10.13
     - 44
   * - resistor, ss -40 C
     - 7.669
     - 8.400
     - 52.3
     - +100.8
     - 8.72
     - 59
   * - resistor, ff 85 C
     - 6.742
     - 6.190
     - 53.2
     - -62.7
     - 11.22
     - 63
   * - ``ring_osc``, tt
     - 8.188
     - 8.094
     - 51.2
     - +4.3
     - 6.60
     - 24
   * - ``ring_osc``, ss
     - 7.091
     - 7.066
     - 51.7
     - +13.1
     - 6.46
     - 29
   * - ``ring_osc``, ff
     - 9.245
     - 9.128
     - 50.8
     - +2.0
     - 6.65
     - 21
   * - ``ring_osc``, ss -40 C
     - 7.336
     - 7.634
     - 52.4
     - +56.9
     - 5.96
     - 28
   * - ``ring_osc``, ff 85 C
     - 8.135
     - 7.657
     - 50.8
     - -41.1
     - 8.39
     - 23

``ring_osc`` meets every row at tt, ss and ff with the widest margins of the three, and its crossings are the nearest, but it misses the 30 %/V at both crossings. Earlier sweeps of the same forms on the kit's process corners alone (without the R and C corners) gave the same picture. Plain rings with inverters of L 0.5, 0.7 and 1 um spanned 167, 135 and 120 %/V between the crossings, and restored rings with restoring inverters of L 1, 2, 3, 4, 6 and 8 um spanned 70 to 123 %/V, where a fixed correction needs a span of 60 %/V at most. A stronger restoring inverter moves ff, 85 C up and a weaker one moves ss, -40 C down, and no length brought both inside. The crossings stay listed as missed in the design review.

Mismatch budget
---------------

``benches/ring_study/mismatch_parts.py`` runs the ring bench on 40 samples at tt with the kit's mismatch on in one device group at a time. It gives every other instance ``mult=1e12``, which in this kit's models divides only the mismatch terms. The same fixed seeds serve every group.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - sigma / mean of the frequency (%)
   * - every device
     - 1.250
   * - bias diodes ``XN0``, ``XN1``, ``XP0``
     - 1.218
   * - starvers
     - 0.392
   * - restoring inverters and enable NAND
     - 0.288
   * - starved inverters
     - 0.110
   * - buffer and enable inverter
     - 0.072
   * - capacitors
     - 0.046

The bias diodes set the spread, because every stage shares their error while the six starvers average theirs. The groups add in quadrature to 1.32 %, near the 1.25 % of the whole. The ring was designed for about 1.6 % against the row's 2 %, and a 40-sample sigma spreads by about 11 %. Run with ``python3 benches/ring_study/mismatch_parts.py 40 4`` on commit 05e3da4.
