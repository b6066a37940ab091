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
     - 2 uA reference current, sunk by the block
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

A pair of NMOS switches sits on a common node near 0.47 V at tt (table below), so a switch conducts only while its gate is a threshold above that node. With a plain inverter pair the two gates cross near mid-rail, where both switches are off, the common node falls and the cascode leaves saturation. ``dac_drv`` keeps one gate high at every instant: an input inverter makes ``DN`` and two output inverters, each with a 2 um by 0.35 um PMOS pull-up and a 0.42 um by 2 um NMOS pull-down, drive ``SWP`` from ``DN`` and ``SWN`` from ``D``. The rising gate goes up fast and the falling one lets go after it.

``benches/dip.sp`` drives one unit from ``dac_drv`` and one from a plain pair (both outputs held at 0.6 V) with a 100 ps input step and prints the common node before the step, how far it falls after each edge and where the two gates cross. The schematic table is from ``signoff sim benches/design.toml dip --schematic --corner tt,ss,ff`` and the extracted one from ``signoff sim benches/design.toml dip --corner tt,ss,ff,ss_cold,ff_hot -j 2``, both in a clone of commit 49fa6d6.

.. list-table:: Common-node dip in mV, schematic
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

In the schematic run the plain pair's gates cross at 0.14 to 0.20 V on a rising ``D`` and the driver's at 0.95 to 1.00 V. On a falling ``D`` both cross high, at 0.94 to 0.95 V and 1.07 V, and what is left of the dip is charge fed through the switch gates as they move, not a moment with both switches off.

.. list-table:: Common-node level and dip on the extracted cells
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
     - ss, -40 C
     - ff, 85 C
   * - common node before the step (V)
     - 0.471
     - 0.476
     - 0.458
     - 0.409
     - 0.522
   * - D rising, plain pair (mV)
     - 85.6
     - 83.3
     - 88.6
     - 90.0
     - 89.6
   * - D rising, ``dac_drv`` (mV)
     - 4.7
     - 6.1
     - 1.8
     - 1.5
     - 9.7
   * - D falling, plain pair (mV)
     - 29.0
     - 29.3
     - 27.9
     - 23.1
     - 41.4
   * - D falling, ``dac_drv`` (mV)
     - 36.2
     - 36.5
     - 35.3
     - 40.0
     - 32.9

On the extracted cells the driver's falling-edge dip is larger than in the schematic and exceeds the plain pair's everywhere but at ff, 85 C. The rising edge, where the plain pair leaves both switches off, is where the driver gains most.

Area
----

The estimate is that of the architecture description (ELKAR architecture, DAC block), written before the layout. The drawn figures are bounding boxes in the GDS files that ``make`` wrote in a clone of commit 49fa6d6, read with the command below, except for the band and the outer ring's share, which are from ``make build`` on commit 36b2b26. The smaller cascode gate diode of commit 0698088 narrowed ``dac_vcas``, so the band now ends 6.90 um short of the array's right edge, and the 6.90 um by 45.00 um beside it, about 310 um2, count in what is left. The array is the ``dac_array`` instance of ``dac8``, the band is the box around its ``dac_bias``, ``dac_cascsw``, ``dac_drv`` and ``dac_vcas`` instances, and the outer ring's share is what is left of the whole cell. The total is the area that LVS reported in ``signoff run signoff/dac.toml`` in the same ``make``, which equals the bounding box of ``dac8``. On commit 36b2b26 the array and the whole cell have the same boxes as on commit 49fa6d6, and the generator prints the whole cell as 74.795 um x 169.150 um. The LEF abstract of ``dac8`` gives the same outline as ``SIZE 74.795 BY 169.150`` with its lower-left corner at (-1.775, -47.750) um.

.. code-block:: text

   build/venv/bin/python - build/gds/*.gds <<'EOF'
   import sys
   import klayout.db as db
   for path in sys.argv[1:]:
       layout = db.Layout()
       layout.read(path)
       top = layout.top_cell()
       print(top.name, top.dbbox())
       parts = {}
       for inst in top.each_inst():
           parts[inst.cell.name] = parts.get(inst.cell.name, db.DBox()) + inst.dbbox()
       for name, box in sorted(parts.items()):
           print("   ", name, box)
   EOF

.. list-table::
   :header-rows: 1

   * - Part
     - Estimate (um2)
     - Drawn (um2)
   * - array: 27 segments with a ring of 28 dummy segments, 5 x 11 positions, in its guard ring
     - 8,500
     - 8,849 (72.64 x 121.815 um)
   * - cascode and switch row with the drivers under it, bias and diode beside it, one band under the array
     - 2,700
     - 2,961 (65.795 x 45.00 um)
   * - outer guard ring and its spacings
     - 1,100
     - 842
   * - total
     - about 12,300
     - 12,652 (74.795 x 169.15 um), against the 15,000 um2 limit

The band came out larger than estimated because each driver is a column of six devices as tall as its cascode cell. The bias and the diode leave room beside the drivers that a later layout can use, which is where the goal of 10,000 um2 (ELKAR architecture, Budgets) would start.

Static bench
------------

``benches/static.sp`` holds both outputs at 0.6 V, feeds 2 uA into ``IREF`` and runs one operating point for each thermometer code from 0 to 8. The deck writes the nine levels of ``OUTP`` and of ``OUTN``, and ``benches/static.py`` turns them into the figures of the specification: the mean unit current, each element's current and its deviation from the mean (scaled by sqrt(8/7)), and the endpoint INL over codes 0 to 8. The INL limit travels from the corner into the data file and is checked against the corner's value. Each operating point starts from a node set on ``IREF`` and ``VCAS`` with reltol at 1e-6, to spare Newton the gmin stepping, and both configurations select ngspice's KLU solver. The table gives one run at tt on the extracted block without mismatch, from ``signoff sim benches/design.toml static --corner tt --samples 0`` in a clone of commit 49fa6d6 and the same with a copy of the configuration without the KLU option. Each run folder's deck was run again with ``ngspice -b run.sp`` and the start-up file that ``signoff`` writes, twice, on one core while other runs used up to three more, and once more without its ``.nodeset`` line.

.. list-table::
   :header-rows: 1

   * - Solver and start
     - Time of one run
     - Operating points with gmin stepping
     - Largest change of a level
   * - KLU, node set
     - 2.5 s and 3.0 s
     - none of 9
     - (reference)
   * - default sparse solver, node set
     - 8.9 s and 11.0 s
     - none of 9
     - 3e-15 A
   * - KLU, no node set
     - 4.3 s
     - 3 of 9
     - 3e-15 A
   * - default sparse solver, no node set
     - 16.8 s
     - 3 of 9
     - 3e-15 A

The node set does not remove the stepping everywhere. In the logs of the yield run below, 341 of the 500 samples at tt, 21 at ss and 10 at ff start gmin stepping at least once, against 214, 14 and none with the old diode, whose ``VCAS`` lay nearer the node set's 0.77 V. Without mismatch the run at tt steps and those at ss and ff do not.

The complementary output is judged by ``complement_error_pct``, the largest departure of ``OUTP + OUTN`` from its mean over the nine codes as a share of the ``OUTP`` full scale, with the project row ``complement_error`` at 0.1 %. Every element's current leaves through one output or the other, so the sum moves only with the small difference between the two switch paths. Its figures are in the sign-off and crossing tables below. The row is there to catch a defect on the ``OUTN`` side, such as a switch that leaks or a broken strap, which the ``OUTP`` levels cannot show.

Sign-off rows
-------------

The rows below are from ``.ci/run`` on commit 338b691 in a fresh clone with an empty ``HOME`` on 2 cores (40 Monte Carlo samples at each corner for the two matching rows, the rest without mismatch, all on the RC-extracted block), except the supply row, which is from ``signoff sim benches/design.toml supply --corner tt,ss,ff --at vdd=1.2`` on commit 241a78f with the sequence that holds the busiest pattern (Supply bench). Before the diode of W 1 um by L 7.5 um (Cascode bias margin) the matching row read 0.00261, 0.00233 and 0.00317.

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
     - 0.00177
     - 0.00155
     - 0.00216
     - met
   * - ``inl_yield``
     - at least 0.95
     - 1.00
     - 1.00
     - 1.00
     - met
   * - worst endpoint INL of 40 samples (LSB)
     - 0.02 per sample
     - 0.0085
     - 0.0075
     - 0.0102
     - met
   * - ``unit_current`` (uA)
     - 1.9 to 2.1
     - 1.99986
     - 1.99986
     - 1.99984
     - met
   * - ``compliance`` (%)
     - at most 1
     - 0.075
     - 0.137
     - 0.063
     - met
   * - ``settling`` (ns), 1.08 V
     - at most 50
     - 31.8
     - 33.5
     - 30.2
     - met
   * - ``settling_nominal`` (ns), 1.2 V
     - at most 50
     - 35.6
     - 36.8
     - 34.6
     - met
   * - ``supply_current`` (uA), 1.2 V
     - at most 30
     - 23.12
     - 23.12
     - 23.10
     - met
   * - ``complement_error`` (%)
     - at most 0.1
     - 4.6e-7
     - 3.3e-7
     - 1.6e-7
     - met
   * - ``area`` (um2)
     - at most 15,000
     - 12,652
     -
     -
     - met

Compliance bench
----------------

``benches/compliance.sp`` steers all eight elements to ``OUTP`` and sweeps it from 0.4 V to 0.8 V in 10 mV steps with ``OUTN`` at 0.6 V, then steers them to ``OUTN`` and sweeps that output the same way. ``benches/compliance.py`` reads both sweeps and gives each output's change, 100 x (max - min) / abs(I at 0.6 V), and ``unit_change_pct`` is the worse of the two. In the sign-off run of ``make`` in a clone of commit 49fa6d6 the two outputs agree within 3e-5 %, as the symmetric switch pairs should, and the logs show gmin stepping at 21 of the 82 points at tt, 8 at ss and none at ff. The deck of that tt run, run again with ``ngspice -b run.sp`` on one core, took 15.9 s with the start-up file that ``signoff`` writes and 3.2 s without its HSPICE-compatible mode (``set ngbehavior=hsa``), with one point stepping and the same figure within 2e-6 %. The cut of the cascode-gate link is under Planted faults.

Settling bench
--------------

``benches/settle.sp`` steps the code 0, 8, 0, 3, 5, one code every 100 ns with 100 ps input edges. Each output has 1 pF to ground at its pin and is held at 0.6 V through 5 kohm, and the deck writes the current into each hold source with the inputs. ``benches/settle.py`` finds the code changes from the inputs' mid-supply crossings and judges the steps 0 to 8, 8 to 0 and 3 to 5 on both outputs. The final value of a step is the mean over the last 10 ns before the next input edge (less 1 ns, because the edge feeds through before its mid crossing), and the settling time runs from the input crossing until the current last enters the band of 80 nA around that value. A run fails if a step is more than 10 % from its ideal size (two units per code, with ``OUTN`` moving against ``OUTP``), or if the current still moves by more than the band over the last 10 ns. ``settle_ns`` is the worst of the six. The deck limits the time step to 0.2 ns. A copy of the deck with a 0.05 ns step, run beside it with ``signoff sim`` at all five corners and crossings at 1.08 V and 1.2 V on the new supply stimulus (Supply bench), gave ``settle_ns`` within 0.035 ns at 1.08 V and within 0.063 ns at 1.2 V, the largest at ff, 85 C and 1.2 V (36.383 against 36.320 ns). Of the six single settling times the largest difference is 0.107 ns, on ``OUTP`` in the 3 to 5 step at the same point, and at tt and 1.08 V all six lie within 0.032 ns. At tt the smaller step took 59 s against 14 s (timed from the run folders in a clone of commit 49fa6d6).

The worst case is the output that takes the current on the 0 to 8 step at ss and 1.2 V, 37.8 ns. The waveforms of the corner run (``signoff sim benches/design.toml compliance settle supply glitch --corner tt,ss,ff,ss_cold,ff_hot --at vdd=1.08,1.2 -j 5`` in a clone of commit 1136a7a) show the following.

- The output that lets go of the current settles with a single pole of 5.3 ns at every corner and supply, the 5 ns of the load with about 0.06 pF of output rail, so it reaches the band in 28 to 30 ns.
- The output that takes the current settles with 6.0 ns (tt, 1.08 V) to 7.5 ns (ss and ff at 85 C, 1.2 V), read from the fall of its error between 10 and 30 ns after the edge. Its switches conduct in triode and tie the common nodes to the pin. At 1.2 V the common node sits 40 mV under a 0.6 V output, against 130 mV at 1.08 V, where the switch is nearer saturation and screens the node better. This is why the 1.2 V row is the binding one.
- From 60 ns after an edge the current moves by at most 3.7 nA, which is what is left of the main pole, so the waveforms show no slower tail inside the 100 ns window. A tail slower than the window would not be seen by this bench, and ``tests/test_settle.py`` keeps such a case as an expected failure (D1 in the design review).
- After a falling input the common node of the switched element dips 23 to 27 mV with both outputs at 0.6 V (the driver's dip, T2 in the design review), and by 1.6 to 10 mV after a rising input. The cascode-gate rail moves by 1.5 to 2.6 mV at each edge.
- Against an ideal step at the input crossing, the switching moves -5.1 to -8.6 fC on a rising input and +2.9 to +7.4 fC on a falling one with both outputs at 0.6 V (``benches/glitch.sp``), -6.4 fC and +4.2 fC at ss and 1.2 V. Most of it flows in the first 1.5 ns, while the common node is pushed up by the rising gate and falls back.

Switching charge
----------------

``benches/glitch.sp`` pulses element 1 up and down at 8.192 MHz, half a clock each way, with the outputs held by ideal sources, and integrates the differential output current of the second pulse against an ideal step at each input crossing. It runs with the outputs at 0.6 V and 0.6 V, at 0.4 V and 0.8 V, and at 0.8 V and 0.4 V. The deck integrates with Gear's method, because the trapezoid rule rings on the current of an ideal source at a capacitive node. ``tests/test_glitch.py`` runs the deck on an ideal block with a 2 ns delay, which must give -8 fC, +8 fC and 0 fC.

A clock at one unit carries 488 fC of differential charge (4 uA for 122 ns). The table gives the charge error per up-down pulse from the same corner run.

.. list-table:: Charge error per pulse in fC
   :header-rows: 1

   * - Corner
     - 0.6 / 0.6 V, 1.08 V
     - 0.4 / 0.8 V, 1.08 V
     - 0.8 / 0.4 V, 1.08 V
     - 0.6 / 0.6 V, 1.2 V
     - 0.4 / 0.8 V, 1.2 V
     - 0.8 / 0.4 V, 1.2 V
   * - tt, 27 C
     - -1.7
     - -20.7
     - +11.4
     - -2.3
     - -48.0
     - +32.3
   * - ss, 85 C
     - -1.7
     - -23.6
     - +14.2
     - -2.2
     - -52.3
     - +37.9
   * - ff, -40 C
     - -1.9
     - -17.6
     - +8.3
     - -2.3
     - -42.0
     - +25.2
   * - ss, -40 C
     - -1.2
     - -11.4
     - +5.9
     - -1.1
     - -34.5
     - +22.1
   * - ff, 85 C
     - -1.7
     - -29.0
     - +18.1
     - -2.5
     - -56.9
     - +41.0

With both outputs at 0.6 V the error is 0.2 to 0.5 % of a clock's charge. With the outputs held 0.4 V apart it is 1.2 to 5.9 % at 1.08 V and 4.5 to 11.6 % at 1.2 V, and it changes sign with the sense of the split. A rerun of the bench alone (``signoff sim benches/design.toml glitch --corner tt,ss,ff,ss_cold,ff_hot --at vdd=1.08,1.2 -j 3`` in a clone of commit 49fa6d6) repeats the table and gives the common-node levels. At tt the common node of a switch sits 5 to 12 mV under a 0.4 V output, but under a 0.8 V output it stops where the switch's gate holds it, 0.48 V at 1.08 V and 0.58 V at 1.2 V, so it swings by 87 mV and 184 mV as the element moves between the outputs. Its capacitance is charged from the output that takes the element each time. The static and compliance benches cannot see this, and the loop study must list it as a dynamic error that it does not model. A load that holds both outputs near the same voltage, as the modulator's integrator does, keeps it near the 0.6 V figures.

Supply bench
------------

``benches/supply.sp`` drives the eight inputs with the DWA model's selections of a fixed sequence of 18 counts, at full swing of the block's own supply and clocked at 8.192 MHz, with both outputs at 0.6 V and the block's ground returned through a 0 V source. The sequence (``benches/supply_inputs.inc``, written by ``elkar/dem/supply_stimulus.py`` and checked against it by ``tests/test_supply.py``) holds the counts 0 and 8 and a stretch of eight clocks at count 4. At half scale the DWA pointer moves by four each clock, so the selector swaps the two halves of the array and all eight inputs toggle, the busiest pattern it makes, as when a modulator idles near zero input. The sequence toggles 105 inputs, 99 of them at the edges of the 16 measured clocks. ``benches/supply.py`` averages the current out of ``VSS`` over the 16 whole clock periods after two of start-up and refuses a window that is not a whole number of periods. With the earlier sequence of 83 toggles and no stretch, the trapezoid integration gave 22.825 uA at tt and 1.2 V against 22.827 uA with a 0.1 ns step. That figure and those of the next paragraph, except where a commit is named, come from ``signoff sim`` of the ``supply`` bench with ``--corner tt --at vdd=1.2`` in a clone of commit 49fa6d6, in one call with two copies of the deck, one with the smaller step and one with every input held at ``VDD``.

The current out of ``VSS`` is the sum of the eight units (16 uA), the reference (2 uA), the copy of the reference in ``dac_bias`` and the cascode-gate diode (2 uA each), 22 uA by hand before the drivers. The copy with every input held at ``VDD`` gives 21.76 uA, which puts the two bias branches at about 1.88 uA each at 1.2 V. The 1.07 uA above that in the clocked run is the drivers' switching charge, 2.1 pC over the 77 toggles of the 16 measured clocks of the earlier sequence, or 27 fC a toggle. The present sequence has 22 more toggles in those clocks, which at 27 fC each over 16 periods of 122 ns predicts 0.30 uA more. The runs gave 23.119 uA at tt and 1.2 V on commit 241a78f against 22.796 uA with the earlier sequence on commit 0698088, 0.32 uA more. At ff and 85 C the block draws 28.06 uA at 1.2 V, 5.0 uA more than at ff and -40 C. The cause was not separated here, and the design review (R15) finds most of a similar excess in the drivers' leakage. The figures at the five corners and crossings are in the next section.

Start-up bench
--------------

``benches/startup.sp`` holds the code at 8 with both outputs at 0.6 V and switches the 2 uA reference on at 20 ns with a 100 ps edge, from a start at which no reference flows. A marker source rises with it. ``benches/startup.py`` finds the marker's one mid crossing and times the full scale on ``OUTP`` from there with the settling bench's arithmetic, until it last enters the band of 80 nA around its final value, the mean of the last 10 ns of the 30 us run. A run fails if the marker does not cross exactly once, if the final current is more than 10 % from 16 uA, or if it still moves by more than the band at the end. The row ``startup_time`` is a stretch row for the datasheet and gates nothing.

.. list-table:: Start-up time after the reference is switched on, in us
   :header-rows: 1

   * - tt, 27 C
     - ss, 85 C
     - ff, -40 C
     - ss, -40 C
     - ff, 85 C
   * - 9.54
     - 10.41
     - 8.38
     - 8.52
     - 10.20

The first three are from ``signoff run -j 6 signoff/dac.toml`` in a clone of commit 3644b97, the two crossings from ``signoff sim benches/design.toml startup --corner tt,ss,ff,ss_cold,ff_hot`` with the deck of commit 5b09c78, which gave the same three figures at the specification's corners. One extracted run takes 19 s on one core.

The time is set by the reference current charging the gates of the array. The 27 active segments of W 8 um by L 13 um hold 2,808 um2 of gate at 8.3 fF/um2 (the LVT model's 4.15 nm oxide), 23 pF, and ``VBN`` must rise to 0.71 V, so 2 uA needs about 8 us before the current settles. The schematic run at tt gave 9.35 us. For the converter this means that the DAC must have its reference for about 10 us before the modulator's output is used.

Yield
-----

``make yield`` runs the static bench on 500 samples at every corner in one call (sample k has seed k, so the first 40 are the samples of CI) and then ``elkar/yield_table.py``, which reads the command's own table and pools the eight element sigmas as the square root of the mean of their squares.

The table below is the output of ``make yield JOBS=6`` on commit 0698088, with the diode of W 1 um by L 7.5 um (Cascode bias margin), which took 13 minutes 29 seconds on 6 cores for 1,503 runs on the extracted block.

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
     - 0.00228
     - 0.00235
     - 1.000
     - 0.0112 (sample 148)
     - 1.99986
   * - ss, 85 C
     - 500
     - 0.00201
     - 0.00207
     - 1.000
     - 0.0099 (sample 148)
     - 1.99986
   * - ff, -40 C
     - 500
     - 0.00276
     - 0.00283
     - 1.000
     - 0.0133 (sample 148)
     - 1.99984

No sample of the 1,500 exceeds the 0.02 LSB INL limit. The element sigmas lie between 0.0019 and 0.0029 across the corners and differ little from element to element. Against the old diode (``make yield`` on commit 7c7d7b5, reproduced exactly in a clone of commit 49fa6d6) the pooled sigma fell from 0.00237, 0.00210 and 0.00286 at tt, ss and ff, and the worst INL from 0.0114, 0.0102 and 0.0139 LSB. The pooled ff figure, 0.276 %, agrees with the 0.275 % of the sizing run's 400 units at ff, -40 C (Unit current cell, Sizes). The same call runs each corner once without mismatch, and there the element deviations reach -0.00070 to +0.00067 at ff, elements 1 and 2 high and 5 and 6 low, which gives 0.0010 to 0.0014 LSB of INL before any mismatch. The cause lies in the extracted wiring of the chains and rails and was not separated further.

Corner crossings
----------------

The static bench was run outside CI at the crossings on the extracted block at 1.08 V, with ``signoff sim benches/design.toml static --corner ss_cold,ff_hot --samples 40 -j 8`` and the same with ``--samples 0`` for the unit current, on commit 0698088. The 200-sample sigmas at all five corners and crossings are in the section on the cascode bias margin below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, -40 C, R and C low
     - ff, 85 C, R and C high
   * - unit current (uA)
     - 1.9 to 2.1
     - 1.9998
     - 1.9998
   * - unit sigma(dI/I), 40 samples
     - at most 0.004
     - 0.00219
     - 0.00155
   * - INL yield, 40 samples
     - at least 0.95
     - 1
     - 1
   * - worst endpoint INL (LSB)
     - (0.02 per sample)
     - 0.0102
     - 0.0075

The compliance, settling and supply benches were run at all three corners and both crossings, at 1.08 V and at 1.2 V, with ``signoff sim benches/design.toml compliance settle supply glitch --corner tt,ss,ff,ss_cold,ff_hot --at vdd=1.08,1.2 -j 8`` on commit 0698088. The supply rows are from ``signoff sim benches/design.toml supply`` with the same corners and supplies on commit 241a78f, with the sequence that holds the busiest pattern (Supply bench). The complement error came from ``signoff sim benches/design.toml static --corner tt,ss,ff,ss_cold,ff_hot --at vdd=1.08,1.2 --samples 0`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss, 85 C
     - ff, -40 C
     - ss, -40 C
     - ff, 85 C
   * - compliance (%), 1.08 V
     - at most 1
     - 0.075
     - 0.137
     - 0.063
     - 0.036
     - 0.145
   * - compliance (%), 1.2 V
     - (at most 1)
     - 0.113
     - 0.158
     - 0.118
     - 0.093
     - 0.171
   * - settling (ns), 1.08 V
     - at most 50
     - 31.8
     - 33.5
     - 30.2
     - 30.0
     - 34.9
   * - settling (ns), 1.2 V
     - at most 50
     - 35.6
     - 36.8
     - 34.6
     - 33.7
     - 36.4
   * - supply (uA), 1.08 V
     - (at most 30)
     - 22.91
     - 22.88
     - 22.91
     - 22.70
     - 27.46
   * - supply (uA), 1.2 V
     - at most 30
     - 23.12
     - 23.12
     - 23.10
     - 22.90
     - 28.06
   * - complement error (%), 1.08 V
     - at most 0.1
     - 4.6e-7
     - 3.3e-7
     - 1.6e-7
     - 1.1e-7
     - 1.4e-5

Every figure holds at both crossings, so no corner was added. The supply at ff, 85 C and 1.2 V is the highest of all, 1.9 uA under its limit. With the earlier sequence it read 27.61 uA there, and 23.60 uA at tt and 28.49 uA at ff, 85 C, 1.2 V are what a run with every input toggling each clock gave with the old diode (design review, R33), so the present figures lie within 0.5 uA of that bound. The compliance of 0.17 % at ff, 85 C and 1.2 V is the largest, and the row is stated at 1.08 V only. Against the old diode (the same commands in clones of commits 49fa6d6 and 1136a7a) the compliance fell at every point, the settling times fell by 0.1 to 1.2 ns, the supply on the earlier sequence by at most 0.06 uA, and the switching charges of the glitch bench stayed within -5.1 to -8.6 fC on a rising input and +2.9 to +7.4 fC on a falling one.

Cascode bias margin
-------------------

``VCAS`` must keep the top segment of every source stack saturated where the threshold is highest, and still leave the cascode saturated at a 0.4 V output where the threshold is lowest. ``benches/bias.sp`` steers all eight elements to ``OUTP`` held at 0.4 V, with ``OUTN`` at 0.6 V, and prints the node voltages around element 1 on the extracted block. The extracted devices are renumbered, so the kit's saturation voltages come from ``benches/bias_sat.sp``, the same deck on the schematic of ``dac8``, which prints each device's own Vds and Vdsat. The node voltages of the two runs agree within 2 mV. The bottom segment works in its linear region by design, because the three segments act as one long channel. The top segment is the one that must stay saturated.

The first diode, W 2 um by L 14.5 um, was chosen by the sizing run with an ideal 2 uA in it and at the three corners of the specification only. In the block the quarter-area copy in ``dac_bias`` carries 1.82 to 1.87 uA, and the PMOS mirror passes 1.72 to 1.82 uA into the diode, so ``VCAS`` lay 14 to 29 mV under the sizing run's figures at the three corners, and the top segment sat 9 to 10 mV below its Vdsat at ss at both temperatures. The sizing run now models the bias branch as drawn, the copy and mirror of ``dac_bias`` into the diode, and picks the diode over the three corners and both crossings (Unit current cell, Sizes). It picked W 1 um by L 7.5 um. For the old diode its model of the branch gives the ``VCAS`` of ``bias_sat`` on the block's schematic at all five corners to within 0.01 mV, which ``tests/test_sizing.py`` holds at tt and at ss, -40 C.

The rows of the old diode come from a clone of commit 33e3c92 with the two bias decks and ``benches/design.toml`` of commit 0698088 added, those of the new diode from commit 0698088. Each took ``signoff sim benches/design.toml bias``, ``bias_sat --schematic``, ``compliance`` and ``static --corner C --samples 200 --seed 777`` for each corner C, on the extracted block at 1.08 V except ``bias_sat``. Vds and Vdsat are in mV. The sigma is ``unit_dev`` over 200 samples, whose own estimate spreads by about 5 %.

.. list-table::
   :header-rows: 1

   * - Diode
     - Corner
     - ``VCAS`` (V)
     - Bottom segment Vds / Vdsat
     - Top segment Vds / Vdsat
     - Cascode Vds / Vdsat
     - Compliance (%)
     - Unit sigma (%)
   * - W 2 um, L 14.5 um
     - tt, 27 C
     - 0.765
     - 46 / 244
     - 150 / 151
     - 132 / 49
     - 0.114
     - 0.263
   * - W 2 um, L 14.5 um
     - ss, 85 C
     - 0.789
     - 53 / 288
     - 168 / 178
     - 95 / 59
     - 0.172
     - 0.233
   * - W 2 um, L 14.5 um
     - ff, -40 C
     - 0.739
     - 37 / 195
     - 124 / 121
     - 179 / 38
     - 0.093
     - 0.318
   * - W 2 um, L 14.5 um
     - ss, -40 C
     - 0.779
     - 37 / 197
     - 113 / 123
     - 178 / 38
     - 0.066
     - 0.340
   * - W 2 um, L 14.5 um
     - ff, 85 C
     - 0.747
     - 53 / 285
     - 178 / 175
     - 91 / 59
     - 0.174
     - 0.228
   * - W 1 um, L 7.5 um
     - tt, 27 C
     - 0.788
     - 46 / 243
     - 168 / 150
     - 113 / 49
     - 0.075
     - 0.219
   * - W 1 um, L 7.5 um
     - ss, 85 C
     - 0.820
     - 53 / 287
     - 191 / 176
     - 71 / 60
     - 0.137
     - 0.193
   * - W 1 um, L 7.5 um
     - ff, -40 C
     - 0.755
     - 37 / 194
     - 137 / 120
     - 166 / 38
     - 0.063
     - 0.266
   * - W 1 um, L 7.5 um
     - ss, -40 C
     - 0.805
     - 38 / 195
     - 135 / 121
     - 155 / 38
     - 0.036
     - 0.269
   * - W 1 um, L 7.5 um
     - ff, 85 C
     - 0.765
     - 53 / 284
     - 192 / 174
     - 77 / 59
     - 0.145
     - 0.194

With the new diode the top segment keeps 13 to 18 mV above its Vdsat at every corner and crossing, where it had -10 to +3 mV. The cascode keeps at least 11 mV, at ss and 85 C, and 18 mV at ff and 85 C. Over 200 samples the sigma at ss, -40 C fell from 0.340 % to 0.269 %, and at ff, -40 C from 0.318 % to 0.266 %. The two runs do not draw the same mismatch for each device, because the new diode changes the device order of the extracted netlist (the yield run's worst sample moved from 74 to 148), so each 200-sample figure carries its own spread of about 5 %. Runs of 500 samples at ss, -40 C (``signoff sim benches/design.toml static --corner ss_cold --samples 500``, samples 1 to 500, in the same two trees) gave 0.312 % before and 0.284 % after for ``unit_dev``, and 0.307 % and 0.277 % for the eight elements pooled, about 10 % less. The 300-unit deck of the design review (R20) predicted 9 % for a rise of ``VCAS`` from 0.778 V to 0.80 V. The sigma at ss, -40 C now lies 29 % under the 0.4 % limit on 500 samples. Because that margin exceeds 20 %, the crossing was not added as a corner and no cold sigma row was added. The compliance fell at every corner and crossing, to 0.036 to 0.145 %, because the stack now stays saturated even though the cascode at the hot corners has less room.

Run times
---------

One run of each bench on the RC-extracted block, on one core, copied from the run folders of the sign-off run on commit 2baf97b and timed on a core of its own while other runs used the remaining cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Time of one run
   * - ``static``
     - 120 samples and 3 nominal
     - 3.4 s
   * - ``compliance``
     - 3, and 3 under the cascode fault
     - 23 s
   * - ``settle``
     - 3 at 1.08 V and 3 at 1.2 V
     - 18 s and 20 s
   * - ``supply``
     - 3 at 1.2 V
     - 41 s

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
   * - ``cascode_gate_open_compliance``
     - the same cut
     - ``spec:compliance``, by the figure on a regular DC solution
   * - ``cascode_gate_open_lvs_unit``
     - the link from the ``VCAS`` pad to the cascode gate is deleted in ``dac_cascsw``
     - ``lvs:dac_unit``

``signoff run signoff/dac.toml --only faults -j 6 -v`` on commit 7c7d7b5 caught every fault then listed, and ``.ci/run`` on commit 2baf97b caught all nine faults of ``signoff/dac.toml``, the earlier ones with the same figures. ``make`` in a clone of commit 49fa6d6 caught the nine again with the figures below. Under ``wide_unit`` the INL yield fell to 0.10 to 0.25 across the corners (0.10 at ss), against 1.00 without it. Under the cut of ``vcas_link`` the unit current read 1.9 pA (ff) to 106 pA (ss), and the three runs' logs hold no singular matrix: tt and ff converged without stepping and ss through gmin stepping. Under the same cut the compliance figure read 16 % (ss) to 64 % (ff) from currents of 30 to 880 pA, with no singular matrix and no source stepping in the logs. ``lvs:dac8`` found the ``VCAS`` net split in two, the reference's cascode gate with the mirror output on one side and the eight cascode gates with the diode on the other, as the floorplan intends.
