DAC top cell
============

``dac8`` is the 8-element thermometer current-steering feedback DAC. Each element sinks 2 uA from ``OUTP`` or ``OUTN`` as its ``D`` input is high or low. The reference current flows into a ninth unit, cascoded like the others and closed into a diode by its own switch, which is held on, so the gate rail of every source segment follows ``IREF``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDD``
     - supply
     - 1.2 V nominal, 1.08 V for yield
   * - ``VSS``
     - supply
     - ground and substrate, the outer guard ring
   * - ``IREF``
     - input
     - 2 uA reference current, sunk by the block; the node sits near 0.7 V
   * - ``D0`` to ``D7``
     - input
     - element select, high steers element k + 1 to ``OUTP``
   * - ``OUTP``, ``OUTN``
     - output
     - current outputs, held near 0.6 V by the load

Structure
---------

The block holds ``dac_array`` (the 27 source segments of the eight units and the reference, with their dummy ring and guard ring), nine ``dac_cascsw`` cells, eight ``dac_drv`` drivers, ``dac_bias`` and ``dac_vcas``, all inside one p+ guard ring.

The cascode and switch cells stand in one row under the array, turned upside down so that each cascode's source strap faces the array port it takes. The reference's cell comes first, one track apart from the eight units, whose ``OUTP`` and ``OUTN`` straps are joined end to end into the output rails. Each driver stands under its unit at the same 3.22 um pitch and takes its two gate lines straight up.

The cascode gates are fed in one line. ``dac_bias`` at the left end of the row mirrors a copy of the reference current onto the ``VCAS`` net. The reference's cascode gate is taken there, on the bias side. One met3 wire (``vcas_link``) then joins it to the rail of the eight units, and ``dac_vcas`` sits at the far right end of that rail, so the mirror current flows through the link into the diode. If the link is cut, the diode pulls the rail to 0 V and the units stop, which leaves a regular DC solution for the benches.

Switch drivers
--------------

A pair of NMOS switches sits on a common node near 0.47 V, so a switch conducts only while its gate is within about 0.6 V of VDD. With a plain inverter pair the two gates cross near mid-rail, where both switches are off, the common node falls and the cascode leaves saturation. ``dac_drv`` keeps one gate high at every instant: an input inverter makes ``DN`` and two output inverters, each with a 2 um by 0.35 um PMOS pull-up and a 0.42 um by 2 um NMOS pull-down, drive ``SWP`` from ``DN`` and ``SWN`` from ``D``. The rising gate goes up fast and the falling one lets go after it.

``benches/dip.sp`` drives one unit from ``dac_drv`` and one from a plain pair (both outputs held at 0.6 V) with a 100 ps input step and prints how far the common node falls after each edge. It was run with ``signoff sim benches/design.toml dip --schematic --corner tt,ss,ff`` before the layout, and on the extracted cells after it.

.. list-table:: Common-node dip in mV, schematic before the layout
   :header-rows: 1

   * - Edge and driver
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
   * - D rising, plain pair
     - 147.3
     - 134.1
     - 156.8
   * - D rising, ``dac_drv``
     - 7.7
     - 10.3
     - 4.0
   * - D falling, plain pair
     - 53.8
     - 53.2
     - 51.4
   * - D falling, ``dac_drv``
     - 24.9
     - 23.5
     - 24.0

On a rising ``D`` the plain pair's gates cross at 0.14 to 0.20 V and the driver's at 0.95 to 1.00 V. On a falling ``D`` both cross high, at 0.94 V and 1.07 V, and what is left of the dip is charge fed through the switch gates as they move, not a moment with both switches off. With the extracted cells the driver's dips are 1.8 to 9.7 mV on the rising edge and 33 to 40 mV on the falling edge at tt, ss, ff and both crossings, against 83 to 90 mV and 23 to 41 mV for the plain pair.

Area
----

The plan's estimate was written before the layout. The drawn figures are the extents of the built cells, and the totals are the areas that LVS reports (``signoff run signoff/dac.toml``).

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate (um2)
     - Drawn (um2)
   * - array: 27 segments with a ring of 28 dummy segments, 5 x 11 positions, in its guard ring
     - 8,500
     - 8,849 (72.64 x 121.82 um)
   * - cascode and switch row with the drivers under it, bias and diode beside it, one band under the array
     - 2,700
     - 3,286 (72.64 x 45.24 um)
   * - outer guard ring and its spacings
     - 1,100
     - 517
   * - total
     - about 12,300
     - 12,652 (74.80 x 169.15 um), against the 15,000 um2 limit

The band came out larger than estimated because each driver is a column of six devices as tall as its cascode cell. The bias and the diode leave room beside the drivers that a later layout can use, which is where the goal of 10,000 um2 would start.

Static bench
------------

``benches/static.sp`` holds both outputs at 0.6 V, feeds 2 uA into ``IREF`` and runs one operating point for each thermometer code from 0 to 8. The deck writes the nine ``OUTP`` levels, and ``benches/static.py`` turns them into the figures of the specification: the mean unit current, each element's current and its deviation from the mean (scaled by sqrt(8/7)), and the endpoint INL over codes 0 to 8. The INL limit travels from the corner into the data file and is checked against the corner's value. Each operating point starts from a node set on ``IREF`` and ``VCAS``, and the deck tightens reltol to 1e-6. The levels then agree with a run that starts from zero to about 1e-15 A, and a run takes about 3.5 s on the extracted block instead of 6 s. The KLU solver, set for every simulation in ``signoff/dac.toml``, cut it from 28 s before that.

The rows below are from ``.ci/run`` on commit 7c7d7b5 in a fresh clone with an empty ``HOME``, pinned to two cores with ``taskset -c 0,1`` (40 Monte Carlo samples at each corner on the extracted block, all at 1.08 V).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
     - Status
   * - ``unit_sigma``
     - at most 0.004
     - 0.00261
     - 0.00233
     - 0.00317
     - met
   * - ``inl_yield``
     - at least 0.95
     - 1.00
     - 1.00
     - 1.00
     - met
   * - worst endpoint INL of 40 samples (LSB)
     - 0.02 per sample
     - 0.0094
     - 0.0084
     - 0.0115
     - met
   * - ``unit_current`` (uA)
     - 1.9 to 2.1
     - 1.99982
     - 1.99980
     - 1.99980
     - met
   * - ``area`` (um2)
     - at most 15,000
     - 12,652
     -
     -
     - met

Yield
-----

``make yield`` runs the static bench on 500 samples at every corner in one call (sample k has seed k, so the first 40 are the samples of CI) and then ``elkar/yield_table.py``, which reads the command's own table and pools the eight element sigmas as the square root of the mean of their squares.

The table below is the output of ``make yield JOBS=6`` on commit 7c7d7b5, which took 15 minutes on 6 cores for 1,503 runs on the extracted block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Pooled sigma(dI/I), eight elements
     - unit_sigma (element 1)
     - INL yield
     - Worst endpoint INL (LSB)
     - Unit current, nominal (uA)
   * - tt, 27 C
     - 500
     - 0.00237
     - 0.00240
     - 1.000
     - 0.0114 (sample 74)
     - 1.99982
   * - ss, 85 C
     - 500
     - 0.00210
     - 0.00213
     - 1.000
     - 0.0102 (sample 74)
     - 1.99980
   * - ff, -40 C
     - 500
     - 0.00286
     - 0.00290
     - 1.000
     - 0.0139 (sample 74)
     - 1.99980

No sample of the 1,500 exceeds the 0.02 LSB INL limit. The element sigmas lie between 0.0019 and 0.0030 across the corners and differ little from element to element. The pooled ff figure, 0.286 %, is 5 % above the 0.272 % of the sizing run's 400 units at ff, -40 C, about one standard error of the two estimates together. Without mismatch the element deviations reach -0.00071 to +0.00067 at ff, elements 1 and 2 high and 5 and 6 low, which gives 0.0010 to 0.0014 LSB of INL before any mismatch. The cause lies in the extracted wiring of the chains and rails and was not separated further.

Corner crossings
----------------

The static bench was run once outside CI at the crossings, with ``signoff sim benches/design.toml static --corner ss_cold,ff_hot --samples 40`` and again without mismatch, on the extracted block, both at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, -40 C, R and C low
     - ff, 85 C, R and C high
   * - unit current (uA)
     - 1.9 to 2.1
     - 1.9997
     - 1.9998
   * - unit sigma(dI/I), 40 samples
     - at most 0.004
     - 0.00348
     - 0.00222
   * - INL yield, 40 samples
     - at least 0.95
     - 1
     - 1
   * - worst endpoint INL (LSB)
     - (0.02 per sample)
     - 0.0134
     - 0.0076

Every row holds at both crossings, so no corner was added. The ss, -40 C sigma is the largest of all the corners and crossings, 13 % under the limit.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Caught by
   * - ``wide_unit``
     - every source segment of element 4 is 5 % wide, in the array layout and its schematic alike
     - ``spec:inl_yield``
   * - ``cascode_gate_open_lvs``
     - ``vcas_link`` is deleted from ``dac8``
     - ``lvs:dac8``
   * - ``cascode_gate_open_current``
     - the same cut
     - ``spec:unit_current``, on a regular DC solution
   * - ``cascode_gate_open_lvs_unit``
     - the link from the ``VCAS`` pad to the cascode gate is deleted in ``dac_cascsw``
     - ``lvs:dac_unit``

``signoff run signoff/dac.toml --only faults -j 6 -v`` on commit 7c7d7b5 caught every fault. Under ``wide_unit`` the INL yield fell to 0.10 to 0.25 across the corners (0.10 at ss), against 1.00 without it. Under the cut of ``vcas_link`` the unit current read 1.9 pA (ff) to 106 pA (ss), and the three runs' logs hold no singular matrix: tt and ff converged without stepping and ss through gmin stepping. ``lvs:dac8`` found the ``VCAS`` net split in two, the reference's cascode gate with the mirror output on one side and the eight cascode gates with the diode on the other, as the floorplan intends.
