Ring oscillator
===============

``ring_osc`` is the current-starved LVT ring that clocks the converter at 8.192 MHz. Three starved stages charge and discharge a MiM capacitor each with a copy of the 2 uA reference. A weak inverter of L 1 um squares each capacitor ramp before it drives the next stage, so every starved stage switches on a fast edge. The third ramp is squared by the enable gate, a NAND with ``EN`` followed by an inverter, which closes the ring with an odd count of inversions. While ``EN`` is low the gate holds its output high, so every capacitor is charged, every restored node is low and ``CLK`` is low. ``CLK`` is buffered by four inverters from the enable inverter's output ``A1``, which ``EN`` low holds low whatever the ramps do. The first ``EN`` edge raises ``A1`` and ``CLK`` within a few nanoseconds and starts the first ramp.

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
     - 5.7 x 4.8 MiM
     - about 58 fF each
   * - restoring inverters
     - ``XNR``, ``XPR``
     - 0.42 / 1
     - square the ramps of stages 1 and 2
   * - enable NAND
     - ``XNG``, ``XPG``
     - 0.42 / 1.5 (pull-down 0.84 / 1.5)
     - squares the third ramp and stops the ring
   * - enable inverter and output buffer
     - ``XNA1``, ``XPA1``, ``XNB1`` to ``XPB4``
     - 0.42 / 0.35 and 0.84 / 0.35, last stage twice that
     - drive ``CLK``

Supply compensation
-------------------

A starved stage's ramp takes C x VDD / 2I to reach the next stage's trip point, so the ramps alone make the frequency fall with VDD. The restoring inverters add a delay of their own that falls as VDD rises, because their drive grows with it, and more so the more wiring they drive. The node between each starver and its inverter device adds a share of charge that grows with VDD, because that node rises to about VDD - Vt each time its inverter device turns on, and takes that charge from the node capacitor. No resistor share is used. The balance is set on the extracted cell, where the starved nodes carry 3 to 6 fF and the restored nodes 4 to 8 fF of wiring. On the schematic alone the same sizes fall with VDD by 17 to 23 %/V (Schematic study).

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

The sizes of the signed-off cell differ from that study: restoring inverters of L 1 um, the NAND at L 1.5 um, 5.7 x 4.8 um MiM, and ``CLK`` taken from ``A1``. They were chosen on the extracted cell (Sign-off). On the schematic alone they run fast and fall with VDD, as below, from ``signoff sim benches/ring_design.toml ring ring_supply --schematic --corner tt,ss,ff,ss_cold,ff_hot --at vdd=1.08,1.2 --samples 0`` on commit 926c45b. The schematic's duty of 44.9 % at ff is not a row, which is judged on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 1.08 V (MHz)
     - f at 1.2 V (MHz)
     - duty (%)
     - sensitivity (%/V)
     - supply at 1.2 V (uA)
     - start (ns)
   * - tt
     - 11.335
     - 10.812
     - 46.8
     - -22.7
     - 7.36
     - 1.5
   * - ss
     - 9.725
     - 9.318
     - 48.9
     - -16.7
     - 7.18
     - 1.9
   * - ff
     - 12.871
     - 12.371
     - 44.9
     - -17.2
     - 7.44
     - 1.1
   * - ss -40 C
     - 9.479
     - 9.729
     - 50.7
     - +39.7
     - 6.48
     - 1.6
   * - ff 85 C
     - 11.354
     - 10.040
     - 45.7
     - -98.0
     - 9.31
     - 1.4

A form with each starver between its inverter device and the node, and the switching device at the rail, was also run on the schematic with 18 fF on the inner nodes, because its inner node only swings by the starver's overdrive. Each switching step of the inner node reached the bias lines through the starvers' gate-to-source capacitance, moved ``IREF`` by up to 100 mV and ``PB`` by up to 80 mV, and slowed the ring to 3.1 MHz at tt with 2.8 um MiM. It was not taken further.

Mismatch budget
---------------

``benches/ring_study/mismatch_parts.py`` runs the ring bench on 40 samples at tt with the kit's mismatch on in one device group at a time. It gives every other instance ``mult=1e12``, which in this kit's models divides only the mismatch terms. The same fixed seeds serve every group.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - sigma / mean of the frequency (%)
   * - every device
     - 1.553
   * - bias diodes ``XN0``, ``XN1``, ``XP0``
     - 1.437
   * - restoring inverters and enable NAND
     - 0.561
   * - starvers
     - 0.463
   * - starved inverters
     - 0.128
   * - capacitors
     - 0.061
   * - buffer and enable inverter
     - 0.038

The bias diodes set the spread, because every stage shares their error while the six starvers average theirs. The restoring inverters, now at L 1 um, come second. The groups add in quadrature to 1.62 %, near the 1.55 % of the whole. The ring was designed for about 1.6 % against the row's 2 %, and a 40-sample sigma spreads by about 11 %. Run with ``python3 benches/ring_study/mismatch_parts.py 40 2`` on commit 926c45b, on the schematic. The sign-off's 40 samples on the extracted cell gave 1.48 %. On the earlier sizes of commit 05e3da4 (restoring inverters of L 3 um, 4.8 um MiM) the whole gave 1.250 %, the bias diodes 1.218 %, the starvers 0.392 % and the restoring gates 0.288 %.

Layout
------

``layout/ring_osc.py`` draws the cell in 101.620 um by 19.790 um, 2,011 um2 with its guard ring against the 2,500 um2 row. The NMOS starvers, the reference diode and its copy share one mirror row on the ``current_mirror`` primitive, five units of two fingers of W 2 um and L 8 um in the order ``IREF``, ``SN1``, ``SN2``, ``SN3``, ``PB``, with a dummy finger at each end. The PMOS bias diode and starvers share a second row, four units of two fingers of W 4 um and L 4 um in the order ``PB``, ``SP1``, ``SP2``, ``SP3``. The PMOS mirror sits in its own n-well ring above the NMOS row at the left. The logic sits at the right in one NMOS row and one PMOS row between tap strips, one slice per stage nearest the PMOS mirror, then the enable inverter and the buffer. Each stage's MiM capacitor lies on met3 and met4 over the NMOS mirror at the same offset from its slice. One p+ ring surrounds the cell, and a bar across it closes the ring around the NMOS mirror too. Every port is labelled on metal in the top cell. ``signoff run`` passes drc, lvs and pex on ``ring_osc``, ``mim_cap_demo`` and ``poly_res_demo``.

The starved drains are strapped only over their own mirror units (``local_straps`` of the primitive), so they do not run beside the row-long straps of ``IREF``, ``PB`` and the gates. ``SN1`` to ``SN3`` reach their inverter devices on met3 rows of 5 to 20 um, and ``SP1`` to ``SP3`` on met4 rows of 25 to 30 um spaced 1.36 um apart. The extracted netlist of commit 926c45b carries 2.8 to 4.0 fF of wiring on ``SN1`` to ``SN3``, 5.1 to 6.0 fF on ``SP1`` to ``SP3``, 8 to 9 fF on each node capacitor and 4 to 8 fF on ``R1``, ``R2``, ``X3`` and ``A1``. Full-length straps had put 16 to 20 fF on each starved drain. The mirrors are not common-centroid, because each device is one unit and the starvers sit in a row beside the reference, so a linear gradient along a row reaches the stages unequally. The met3 rows are checked against each other as they are drawn, because two nets' via landings that touch on one layer merge without a drc error.

Benches
-------

``benches/ring.sp`` runs one transient at the corner's supply with ``EN`` low for 200 ns, high until 3,320 ns, which leaves thirteen periods at 6.144 MHz after the latest allowed start of 1,000 ns, and low again for 400 ns. ``benches/ring_supply.sp`` runs three transients of 3,320 ns at the supply and 50 mV either side, with ``alterparam`` and ``reset``. Both load ``CLK`` with 20 fF, draw the 2 uA reference from the supply, hold the step to 0.15 ns and set reltol to 1e-4, and write tables that ``benches/clock.py`` reads. The figures are taken over ten periods after the first three, from the crossings of VDD / 2.

A run fails when ``CLK`` does not toggle after ``EN``, when fewer than thirteen periods are found, when a measured period does not take ``CLK`` below 10 % and above 90 % of VDD, when a period or a high time lies more than 5 % from its mean, or when ``CLK`` does not fall below 10 % of VDD within two periods of ``EN`` falling. Crossings of VDD / 2 while ``EN`` is low, before the start and from two periods after ``EN`` falls, are counted into ``idle_toggles``, and a level above 10 % in those intervals without a crossing fails the run. The supply bench also fails when its three supplies are not 50 mV apart within 1 mV. Below about 5 MHz two periods outrun the 400 ns tail, and such a run fails on its short table rather than on the frequency row.

The tests in ``tests/test_ring_bench.py`` hold the figures against hand values on synthetic tables and put a case just inside and just past each bound. KLU gave the same figures as the default solver to the last printed digit on the extracted ring at tt, in 46 s against 161 s on one core. A step of 0.3 ns moved the frequency by 0.003 %.

Sign-off
--------

``signoff run -j 4 signoff/ring.toml`` on the tree of commit 926c45b met every row at its corners on the extracted cell. Its spec check took 378 s on 4 cores. The only failure was the pending row for the supply sensitivity, which no longer fails, and the row was then dropped from ``signoff/pending``.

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
     - 8.216
     - 
     - 
     - met
   * - ``frequency`` (MHz)
     - 6.144 to 10.24
     - 8.268
     - 7.129
     - 9.332
     - met
   * - ``duty`` (%)
     - 45 to 55
     - 50.46
     - 51.82
     - 49.25
     - met
   * - ``frequency_spread``, 40 samples
     - at most 0.02
     - 0.0148
     - 
     - 
     - met
   * - ``supply_sensitivity`` (%/V)
     - at most 30
     - 11.2
     - 17.8
     - 13.6
     - met
   * - ``start_time`` (ns)
     - at most 1,000
     - 2.9
     - 3.7
     - 2.2
     - met
   * - ``idle_toggles``
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``supply_current`` (uA, 1.2 V)
     - at most 12
     - 7.41
     - 7.18
     - 7.55
     - met
   * - ``area`` (um2)
     - at most 2,500
     - 2,011
     - 
     - 
     - met

The first layout drew every mirror strap the full length of its row, which put 16 to 20 fF on each starved drain and gave 81.7, 87.8 and 82.8 %/V on commit 69db8a3. Local straps and the met3 and met4 rows brought that wiring to 3 to 6 fF, and moving the buffer off ``R1`` cut the load on that restored node. Four extracted runs then set the sizes: restoring inverters of L 2 um and 4.8 x 4.8 um MiM gave 31, 40 and 29 %/V at 6.68 MHz at tt, 1.2 V, restoring inverters of L 1 um with the NAND at L 1.5 um gave 18, 26 and 19 %/V at 9.67 MHz at tt, 1.2 V, 6.1 x 4.8 um MiM gave 9, 15 and 12 %/V at 7.70 MHz at tt, 1.2 V, and 5.7 x 4.8 um MiM gave the figures above. The spread rose from 0.98 % to 1.48 % with the shorter restoring inverters, against the 2 % row.

``benches/ring_powerup.sp`` ramps the supply from 0 to 1.08 V in 100 ns with ``EN`` held low and runs to 1,000 ns, and ``benches/powerup.py`` gives the highest ``CLK`` over the final supply, its rising crossings of half that supply and the last moment it stood above 10 % of it. On the extracted cell (``signoff sim benches/ring_design.toml ring_powerup --corner tt,ss,ff,ss_cold,ff_hot --samples 0`` on the cell of commit 926c45b) ``CLK`` peaks at 17.3, 16.7 and 17.2 % at tt, ss and ff, 9.9 % at ss, -40 C and 34.9 % at ff, 85 C, while the supply is below the devices' thresholds, never crosses half the final supply, and stays under 10 % from 60.9, 62.7, 61.1, 0 and 51.5 ns on. The bench is for design runs, and no row judges it.

Corner crossings
----------------

Both benches were run once outside CI on the extracted cell at the crossings, ss at -40 C with R and C low and ff at 85 C with R and C high, with ``signoff sim benches/ring_design.toml ring ring_supply --corner ss_cold,ff_hot --at vdd=1.08,1.2 --samples 0`` on the tree of commit 926c45b.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit of the row
     - ss, -40 C
     - ff, 85 C
   * - frequency at 1.08 V (MHz)
     - 6.144 to 10.24
     - 6.690
     - 8.699
   * - frequency at 1.2 V (MHz)
     - 
     - 7.079
     - 8.007
   * - duty (%)
     - 45 to 55
     - 53.98
     - 48.60
   * - supply sensitivity (%/V)
     - at most 30
     - 67.4
     - 59.0
   * - start time (ns)
     - at most 1,000
     - 3.5
     - 2.6
   * - idle toggles
     - 0
     - 0
     - 0
   * - supply current at 1.2 V (uA)
     - at most 12
     - 6.47
     - 9.57

The frequency rises with VDD at ss, -40 C and falls at ff, 85 C, so both crossings miss the sensitivity with opposite signs, as on the schematic (finding O1 of the design review). They were not added as corners, because they fail, and they stay listed as missed.
