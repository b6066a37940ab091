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
     - 3.9 x 3.9 MiM
     - about 33 fF each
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

A starved stage's ramp takes C x VDD / 2I to reach the next stage's trip point, so the ramps alone make the frequency fall with VDD. The restoring inverters add a delay of their own that falls as VDD rises, because their drive grows with it. With L 3 um and 4.8 x 4.8 um MiM the two balance near 0 %/V at the three corners on the schematic. No resistor share is used. The layout adds 16 to 20 fF to the nodes between each starver and its inverter device, and that undoes the balance (Sign-off).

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

The schematic of ``ring_osc`` in this study has 4.8 x 4.8 um MiM. It meets every row at tt, ss and ff with the widest margins of the three, and its crossings are the nearest, but it misses the 30 %/V at both crossings. Earlier sweeps of the same forms on the kit's process corners alone (without the R and C corners) gave the same picture. Plain rings with inverters of L 0.5, 0.7 and 1 um spanned 167, 135 and 120 %/V between the crossings, and restored rings with restoring inverters of L 1, 2, 3, 4, 6 and 8 um spanned 70 to 123 %/V, where a fixed correction needs a span of 60 %/V at most. A stronger restoring inverter moves ff, 85 C up and a weaker one moves ss, -40 C down, and no length brought both inside. The crossings stay listed as missed in the design review.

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

Layout
------

``layout/ring_osc.py`` draws the cell in 101.620 um by 19.790 um, 2,011 um2 with its guard ring against the 2,500 um2 row. The NMOS starvers, the reference diode and its copy share one mirror row on the ``current_mirror`` primitive, five units of two fingers of W 2 um and L 8 um with ``IREF`` as the reference and ``SN1``, ``SN2``, ``PB`` and ``SN3`` as outputs, with a dummy finger at each end. The PMOS bias diode and starvers share a second row, four units of two fingers of W 4 um and L 4 um. The PMOS mirror sits in its own n-well ring above the NMOS row at the left. The logic sits at the right in one NMOS row and one PMOS row between tap strips, cut into one slice per stage, with the buffer columns at the left. Each stage's MiM capacitor lies on met3 and met4 over the NMOS mirror at the same offset from its slice. One p+ ring surrounds the cell, and a bar across it closes the ring around the NMOS mirror too. The mirrors are not common-centroid, because each device is one unit, so a linear gradient across the NMOS row does not cancel over the three stages. Stage 3 drives the enable NAND in place of a restoring inverter, and its node carries 1.7 fF more wiring. Every port is labelled on metal in the top cell. ``signoff run`` passes drc, lvs and pex on ``ring_osc``, ``mim_cap_demo`` and ``poly_res_demo``.

The extracted netlist carries 10 to 12 fF of wiring on each node capacitor, 16 to 20 fF on each node between a starver and its inverter device (``SP1`` to ``SP3``, ``SN1`` to ``SN3``), because the starvers lie in the matched rows, and 51 fF on ``PB``. The node capacitors were cut from 4.8 to 3.9 um to bring the frequency back into its rows.

Benches
-------

``benches/ring.sp`` runs one transient at the corner's supply with ``EN`` low for 200 ns, high until 3,320 ns, which leaves thirteen periods at 6.144 MHz after the latest allowed start of 1,000 ns, and low again for 400 ns. ``benches/ring_supply.sp`` runs three transients of 3,320 ns at the supply and 50 mV either side, with ``alterparam`` and ``reset``. Both load ``CLK`` with 20 fF, draw the 2 uA reference from the supply, hold the step to 0.15 ns and set reltol to 1e-4, and write tables that ``benches/clock.py`` reads. The figures are taken over ten periods after the first three, from the crossings of VDD / 2.

A run fails when ``CLK`` does not toggle after ``EN``, when fewer than thirteen periods are found, when a measured period does not take ``CLK`` below 10 % and above 90 % of VDD, when a period or a high time lies more than 5 % from its mean, or when ``CLK`` does not fall below 10 % of VDD within two periods of ``EN`` falling. Crossings of VDD / 2 while ``EN`` is low, before the start and from two periods after ``EN`` falls, are counted into ``idle_toggles``, and a level above 10 % in those intervals without a crossing fails the run. The supply bench also fails when its three supplies are not 50 mV apart within 1 mV. Below about 5 MHz two periods outrun the 400 ns tail, and such a run fails on its short table rather than on the frequency row.

The tests in ``tests/test_ring_bench.py`` hold the figures against hand values on synthetic tables and put a case just inside and just past each bound. KLU gave the same figures as the default solver to the last printed digit on the extracted ring at tt, in 46 s against 161 s on one core. A step of 0.3 ns moved the frequency by 0.003 %.

Sign-off
--------

``signoff run -j 6 signoff/ring.toml`` on the sizes of commit 69db8a3 ends in ``SIGNOFF FAIL`` with the supply sensitivity the only missed row. With that row in ``signoff/pending`` the run ends in ``SIGNOFF OPEN``. The spec check took 297 s on 6 cores.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
   * - ``frequency_nominal`` (MHz, 1.2 V)
     - 7.782 to 8.602
     - 8.445
     - 
     - 
     - met
   * - ``frequency`` (MHz)
     - 6.144 to 10.24
     - 7.841
     - 6.634
     - 9.062
     - met
   * - ``duty`` (%)
     - 45 to 55
     - 53.41
     - 53.76
     - 53.15
     - met
   * - ``frequency_spread``, 40 samples
     - at most 0.02
     - 0.0098
     - 
     - 
     - met
   * - ``supply_sensitivity`` (%/V)
     - at most 30
     - 81.7
     - 87.8
     - 82.8
     - missed, pending
   * - ``start_time`` (ns)
     - at most 1,000
     - 29.9
     - 36.1
     - 25.1
     - met
   * - ``idle_toggles``
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``supply_current`` (uA, 1.2 V)
     - at most 12
     - 7.24
     - 6.90
     - 7.50
     - met
   * - ``area`` (um2)
     - at most 2,500
     - 2,011
     - 
     - 
     - met

The sensitivity was +4.3, +13.1 and +2.0 %/V on the schematic. The charge on each starver's inner node is shared onto the node capacitor whenever its inverter device turns on, and that charge grows with VDD, so every ramp starts further along at a higher supply. 18 fF added to those six nodes in the schematic alone gave +53, +65 and +47 %/V, so that wiring explains most of the change. The fix is a layout with each starver beside its inverter device on a shared diffusion, at some cost to the matching of the mirror rows, and it is not built yet.

Corner crossings
----------------

Both benches were run once outside CI on the extracted cell at the crossings, ss at -40 C with R and C low and ff at 85 C with R and C high, with ``signoff sim benches/ring_design.toml ring ring_supply --corner ss_cold,ff_hot --at vdd=1.08,1.2 --samples 0`` on the sizes of commit 69db8a3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit of the row
     - ss, -40 C
     - ff, 85 C
   * - frequency at 1.08 V (MHz)
     - 6.144 to 10.24
     - 6.256
     - 8.358
   * - frequency at 1.2 V (MHz)
     - 
     - 7.248
     - 8.465
   * - duty (%)
     - 45 to 55
     - 54.44
     - 53.32
   * - supply sensitivity (%/V)
     - at most 30
     - 158.5
     - 25.4
   * - start time (ns)
     - at most 1,000
     - 39.2
     - 26.0
   * - idle toggles
     - 0
     - 0
     - 0
   * - supply current at 1.2 V (uA)
     - at most 12
     - 6.27
     - 9.66

ss at -40 C misses the sensitivity by a factor of five and keeps only 2 % of margin on the frequency, and its duty is within 0.6 % of its bound. These are listed in the design review with the fixes that the review's runs point to (findings O1, O2 and O6). They were not added as corners, because they fail.
