Design review
=============

The reviews of the architecture found thirty-three faults in the plan and in the built top cell, the work on the views five more, the loop study one and the oscillators' studies ten, most of them ways in which a failing block could pass its checks or CI could overrun. The table gives each one with its failing case, the fix or the reason for none, and the test or run in this tree that covers it. A finding whose part is not built yet stays open and names the part it comes with. Severity is high where the fault would let a failing block pass or stop CI, medium where it costs time or clarity, and low where it leaves a figure unmeasured.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - About 560 ngspice runs were never counted against the 60-minute CI budget on 2 cores.
     - high
     - ``.ci/run`` prints the time of every stage. The sizing script puts all mismatch pairs and all Monte Carlo units in one deck each.
     - CI stage times in the closing note of every landing, and a run under ``taskset -c 0,1`` for the 2-core estimate. ``signoff run`` gets ``-j $(nproc)``. One static run at tt on the RC-extracted ``dac8`` takes 16.8 s with the default solver and no node set, and 2.5 to 3.0 s with KLU and the node set (DAC top cell, Static bench, timed in a clone of commit 49fa6d6).
   * - R2
     - A 2 x L 13 um, W 6 um source measured 0.38 to 0.40 % at ff, -40 C in the review's own runs (architecture review, first round, R2), so a 40-sample estimate misses 0.4 % in a third of seed sets.
     - high
     - Sized at ff, -40 C for at most 0.30 %, confirmed by Monte Carlo of at least 200 instances: W 8 um, 3 x L 13 um, 0.275 % over 400 units (``make sizing`` on commit 0698088).
     - ``tests/test_sizing.py`` (a 0.31 % candidate is refused, fewer than 200 instances are refused), ``make sizing``.
   * - R3
     - A ring of whole dummy units does not fit the 15,000 um2 area.
     - high
     - Each unit is three ``dac_seg`` segments at separate array positions, and the dummy ring is made of segments. ``dac_array`` draws 27 segments and 28 dummies in 5 x 11 positions, 8,849 um2 with its guard ring (``make`` in a clone of commit 49fa6d6).
     - ``signoff run signoff/dac.toml`` (row ``area``: ``dac8`` at 12,652 um2 in ``make`` in a clone of commit 49fa6d6), the area table in ``doc/dac8.rst``
   * - R4
     - With an ideal source across the 1 pF, the settling figure cannot see the load, and a stuck output reads 0 ns.
     - high
     - The output is held at 0.6 V through 5 kohm with the 1 pF at the pin, a step outside 10 % of its ideal size fails the run, and so does a current that never stays inside the band.
     - ``tests/test_settle.py`` (an ideal 16 uA step into 1 pF gives 26.5 ns by hand and by an ngspice run of the bench's own load, 0 pF gives 0.05 ns, a flat output and a step 15 % short are refused), row ``settling`` in ``signoff run``
   * - R5
     - The whole DAC as one work item does not fit a working session.
     - medium
     - The work is split into the unit cell, the primitives and rules, the array and top cell, and the dynamic benches.
     - the issue list
   * - R6
     - A met row could be dropped from the pending list and added back unseen.
     - medium
     - The pending list is locked, and the project only drops or narrows rows.
     - ``signoff run`` (the lock check compares ``signoff/pending`` with the locked list)
   * - R7
     - Cutting only some cascode gates passes compliance, and a floating gate can void the run.
     - high
     - The cut is the one link from the cascode bias to the cascode-gate rail, and the compliance figure is 100 x (max - min) / abs(I at 0.6 V).
     - ``cascode_gate_open_lvs`` (``lvs:dac8``), ``cascode_gate_open_current`` (``spec:unit_current``) and ``cascode_gate_open_compliance`` (``spec:compliance``, 16 to 64 % against the 1 % limit) cut ``vcas_link`` in ``dac8``, with no singular matrix in the runs' logs. ``cascode_gate_open_lvs_unit`` keeps the cut on ``dac_unit``. ``tests/test_compliance.py`` holds a pA sweep to a figure.
   * - R8
     - Extraction would have been capacitance only.
     - high
     - ``parasitics = "rc"`` for the library, whose every cell holds MOS devices.
     - ``signoff/dac.toml``
   * - R9
     - Widening one of a unit's series devices raises its current by 2.4 % only, an INL of 0.012 LSB in the review's own runs (architecture review, first round, R9), which passes.
     - high
     - The ``wide_unit`` patch widens every source device of element 4 by 5 %.
     - ``wide_unit`` (``tests/faults/wide_unit.patch``), caught by ``spec:inl_yield``
   * - R10
     - CI ran sign-off on layouts it had not built, and scripts could import an unpatched ``elkar``.
     - high
     - ``.ci/run`` runs ``make build`` and ``make rules`` before sign-off, with the venv first on ``PATH``. ``elkar`` is imported from the tree.
     - ``.ci/run``, and each fault copy rebuilds its own GDS
   * - R11
     - At 3.072 MHz and OSR 64 the band ends at 24 kHz, below the harmonics of the 20 kHz tone.
     - medium
     - The loop runs at 8.192 MHz, OSR 64, band 64 kHz, prints ``h2`` and ``h3`` for every scheme, and takes its spectrum and its DAC error from the quantizer output.
     - ``tests/test_loop.py`` (the NTF integral and the 1 % element against second calculations), the ``loop`` bench in ``signoff run -j 6 signoff/dac.toml`` on commit 586b186 (40 samples at tt), ``doc/dem.rst`` (Converter loop study)
   * - R12
     - A rule that calls any sub-cell repeated on a grid an array flags the four vias of ``dac_unit``, and with the dummy ring deleted the 27 active segments still look like a complete grid.
     - high
     - ``elkar/rules.py`` finds arrays from extracted MOS gates of equal W and L on a regular grid of at least 3 x 3, and recognises a dummy by its gate, source and drain on the ring's tap net.
     - ``tests/test_rules.py`` (a 3 x 9 grid of active devices fails, four vias and a one-row cell are not arrays), ``make rules`` in CI, faults ``guard_ring_deleted`` and ``dummy_ring_deleted``
   * - R13
     - With the link cut, the cascode-gate rail has no DC path and ngspice guesses its voltage.
     - medium
     - ``dac_vcas`` is a cell of its own, so that ``dac8`` can place the diode at the far end of the rail and the cut leaves the rail at 0 V.
     - ``dac8`` places the diode at the far end of the rail, and ``cascode_gate_open_current`` reads pA unit currents with a regular DC solution
   * - R14
     - Three ``signoff sim`` calls keep only the last corner, and a script would have to parse ngspice logs.
     - medium
     - ``make yield`` is one call over tt, ss and ff, and a script pools the command's own table.
     - ``make yield`` and ``elkar/yield_table.py``, with ``tests/test_yield_table.py``
   * - R15
     - At ff, 85 C and 1.2 V the block draws more than at any locked corner, and 1.08 V logic on the ``D`` inputs leaves the drivers' PMOS partly on.
     - medium
     - The supply bench drives ``D`` at the block's own ``VDD`` from the DWA model. It was run once at ff, 85 C and 1.2 V. The input levels go into the datasheet.
     - ``benches/supply.sp`` and ``tests/test_supply.py``, row ``supply_current``. The ff, 85 C run read 27.6 uA against 30 uA (``doc/dac8.rst``). The datasheet part is open, with the views.
   * - R16
     - The triode switches settle slower at 1.2 V than at 1.08 V, where the locked row is judged.
     - medium
     - A project row ``settling_nominal`` on the same figure at 1.2 V with the same 50 ns bound.
     - row ``settling_nominal`` in ``signoff/dac.toml``
   * - R17
     - The static bench read only ``OUTP``.
     - low
     - The static bench writes the ``OUTN`` levels and ``complement_error_pct``, with a project row at 0.1 %.
     - row ``complement_error``, ``tests/test_static.py``
   * - R18
     - With the outputs held 0.4 V apart, one element's charge error per up-down pulse grows about tenfold, and no bench switches with split outputs.
     - low
     - Measured with ``benches/glitch.sp`` at the corners and crossings and recorded in the cell notes. The loop study must name it as an error it does not model.
     - ``doc/dac8.rst`` (switching charge), and ``doc/dem.rst`` (Converter loop study), which names it among the dynamic errors the loop leaves out
   * - R19
     - The kit's decks do not check the NPC enclosure of a poly contact outside the core (licon.15).
     - medium
     - The row ``elkar:drc:licon.15`` in ``signoff/pending`` says what was seen, with a reason that starts with ``tool:``. ``elkar/npc_rule.py`` checks licon.15 on every built GDS in ``make rules``.
     - ``tests/test_npc_rule.py`` (0.100 um passes, 0.095 um fails on each side, a contact without NPC or half outside it fails, a missing or garbled GDS is an error), fault ``npc_shrink`` (0.090 um on ``dac_drv`` and ``dac8``, which ``drc`` and ``lvs`` pass, caught by ``make rules``)
   * - R20
     - The cascode bias leaves the source stack short of saturation at ss, -40 C, where the unit sigma reads 0.340 % over 200 samples (seed 777) with the top segment 10 mV below its Vdsat at a 0.4 V output.
     - medium
     - The sizing run sized the diode with an ideal 2 uA at three corners, while the drawn copy and mirror pass 1.72 to 1.82 uA. It now simulates the branch as drawn and picks the diode over the three corners and both crossings: W 1 um by L 7.5 um, which raises ``VCAS`` by 16 to 30 mV. The top segment keeps 13 to 18 mV and the cascode at least 11 mV at every corner and crossing, the sigma at ss, -40 C is 0.269 % over 200 samples and 0.284 % over 500, against 0.312 % over 500 with the old diode, and the compliance is 0.036 to 0.145 % (DAC top cell, Cascode bias margin, on commit 0698088). The margin of 29 % exceeds 20 %, so no corner was added.
     - ``tests/test_sizing.py`` (the crossings count in the diode choice, the branch model gives the block's ``VCAS``), ``tests/test_cells.py`` (the branch's sizes equal ``dac_bias``), ``benches/bias.sp`` and ``benches/bias_sat.sp`` in ``benches/design.toml``, ``make yield``
   * - R21
     - The ring's first compensation, a resistor share sized to cancel 1/VDD, overcorrects to +64 to +71 %/V, and the plain ring's slope varies from corner to corner.
     - high
     - The share was compared with the plain ring and a restored ring at all five corners and crossings before layout. The resistor share moved every corner by about +65 to +75 %/V (+14, +27, +11 %/V at tt, ss, ff, +101 %/V at ss, -40 C and -63 %/V at ff, 85 C), so ``ring_osc`` uses none. Its restoring inverters balance the ramps instead, at +4, +13 and +2 %/V on that schematic, and at +11.2, +17.8 and +13.6 %/V on the extracted cell of commit 926c45b. The resistor branch is not drawn, so it takes nothing from the supply row.
     - ``doc/ring_osc.rst`` (Schematic study, ``signoff sim benches/ring_design.toml`` on commit 05e3da4), row ``supply_sensitivity`` in ``signoff run signoff/ring.toml``
   * - R22
     - A local ring supply from an LVT source follower leaves 0.28 to 0.46 V where the ring needs about 0.8 V.
     - high
     - Dropped. Not built.
     - none needed
   * - R23
     - The bench passes a clock that is not full swing, has a runt pulse, idles high, or is never stopped while it runs.
     - high
     - ``benches/clock.py`` refuses a run unless every measured period goes below 10 % and above 90 % of VDD and every period and high time lies within 5 % of its mean, and unless ``CLK`` falls below 10 % within two periods of ``EN`` falling. The ring bench ends with ``EN`` low for 400 ns. Crossings while ``EN`` is low are counted into ``idle_toggles``, and a level above 10 % without a crossing is refused.
     - ``tests/test_ring_bench.py`` (each bound just inside and just past, a runt, an 80 % swing, a clock held high after ``EN`` falls, idle toggles counted), rows ``duty``, ``idle_toggles`` and ``frequency`` in ``signoff run signoff/ring.toml``
   * - R24
     - With three supplies in every run the oscillators need 138 transients each and push CI past 60 minutes.
     - high
     - The sensitivity has its own bench (``ring_supply``, three transients in one run, at the three corners only), so the 40 samples and the 1.2 V rows take one transient each. The first bench was timed on the extracted cell before the 40 samples were committed, and ``.ci/run`` was timed under ``taskset -c 0,1``.
     - ``doc/ring_osc.rst`` (Sign-off), the CI stage times in the closing note
   * - R25
     - Larger starving devices do not bring the plain ring's spread under 2 %.
     - medium
     - The mismatch was switched on one device group at a time before layout. The bias diodes give 1.22 %, the starvers 0.39 % and the restoring gates 0.29 %, and the whole ring 1.25 % over 40 samples at tt, against a design aim of about 1.6 %. With the restoring inverters at L 1 um (commit 926c45b) the schematic gives 1.44 %, 0.46 %, 0.56 % and 1.55 %, and the extracted cell 1.48 % in the sign-off.
     - ``benches/ring_study/mismatch_parts.py`` with ``tests/test_ring_study.py``, ``doc/ring_osc.rst`` (Mismatch budget), row ``frequency_spread`` in ``signoff run signoff/ring.toml``
   * - R26
     - The reset switch makes the relaxation oscillator's frequency follow VDD, -23 to -25 %/V in the plan's runs, because the ramp's start level moves 84 to 110 mV per volt.
     - high
     - One sink is steered to the ramping node, so a node under reset carries none, and a half-size PMOS dummy in antiphase takes back the reset switch's charge. On the schematic of commit cacc760 the start level lies 0.5 to 2.1 mV above VDD and moves 0.9 to 6.4 mV per volt between 1.03 and 1.13 V at the five corners and both crossings, and the sensitivity reads -6.5 to +8.5 %/V. The extracted cell is not built yet.
     - ``benches/relax_study/start_level.sp`` in ``benches/relax_design.toml`` (``relax_start``), ``doc/relax_osc.rst`` (Schematic study)
   * - R27
     - The spread misses 1.5 %, and larger mirrors alone cannot mend it.
     - high
     - The reference copy and the sink are the largest mirror devices (two 4 / 16 in series), the comparator pairs are 16 / 1, and the resistor is three strings of three segments. 40 samples at tt on the schematic of commit cacc760 give 1.39 %, above the plan's 1.2 % and under the row. The comparator offset is estimated at 3.5 mV, above the 2.5 mV aim. The split by group on 40 samples (commit 4d48229) gives the comparators and their bias 1.38 %, the resistor 0.44 %, the mirror copies 0.36 %, the latch and switches 0.16 % and the capacitors 0.01 %, so the comparators miss their budget by more than twice.
     - ``benches/relax_study/mismatch_parts.py`` with ``tests/test_relax_study.py``, ``doc/relax_osc.rst`` (Mismatch budget); open for the comparators and until the extracted spread is run
   * - R28
     - The comparator tail has no headroom at 1.03 V.
     - medium
     - The tails are biased apart from the reference mirror through a 1 uA copy, a wide PMOS diode and a weak-inversion tail diode, so neither copy nor tail needs more than about 0.1 V, and the swing was cut from 0.45 to 0.31 V. The schematic meets every row at ``slow_rc``.
     - ``doc/relax_osc.rst`` (Design notes), ``benches/relax_design.toml`` at ``slow_rc``
   * - R29
     - The corners miss this block's frequency extremes.
     - medium
     - ``slow_rc`` and ``fast_rc`` are corners of the limits file. Each ramp carries a 4 / 7.2 NMOS gate beside its MiM, which narrows the corner span to 7.24 to 9.80 MHz at 1.08 V on the schematic. ngspice drops the resistor's temperature coefficient (O7), so that drift is not in these figures, and with the kit's coefficient ``fast_rc`` is estimated, not simulated, near 10.9 MHz.
     - ``doc/relax_osc.rst`` (Design notes, Schematic study, Sign-off); open for the resistor's drift, and on the extracted cell the gate length trades ``slow_rc``'s sensitivity (16.7 %/V at L 6 um) against the frequency rows (7.136 MHz at tt, 1.2 V at L 7.2 um)
   * - R30
     - The start time can pass without a start.
     - medium
     - ``EN`` low forces the latch through a third NAND input, and a run fails unless ``CLK`` stays below 10 % of VDD through the first ``EN``-low interval (``hold_low`` in ``benches/clock.py``). Starts of 17.7 to 31.8 ns on the schematic.
     - ``tests/test_relax_bench.py`` (a clock rising at the ``EN`` edge from a high idle level fails the run)
   * - R31
     - The settling figure's worst-of-two-outputs pick, its per-output figures and its band-return interpolation had no case that holds them: a ``min`` for the ``max``, doubled per-output figures and ``+ final`` for ``- final`` each passed every test.
     - medium
     - Cases with each output the slower one (hand value 7 ns x ln 200 = 37.09 ns), each per-output figure against its hand value, and a 1 ns waveform whose error crosses the band edge between samples (hand crossing 3.6 ns, to 0.01 ns). No fault was found in ``benches/settle.py``.
     - ``tests/test_settle.py`` (``test_worse_output_is_reported``, ``test_main_prints_each_output``, ``test_band_return_is_interpolated``), each seen to fail under its mutation in a copy
   * - R32
     - The readers' time average and bounds had no case between samples or at the bounds: a ``+`` or ``*`` in the slope of ``tables.time_average``, the supply average from the first sample, a ``max - max`` of the INL limits and a ``<`` for ``<=`` in the compliance sweep each passed.
     - medium
     - A ramp over uneven samples with window edges inside the intervals, a 100 uA start-up against 30 uA after it, a data file with limits of 0.02 and 0.03 LSB, a repeated sweep voltage, a table of two rows against one of one row, and windows 0.99e-6 and 1.01e-6 of a period off four whole periods. No fault was found in the scripts.
     - ``tests/test_tables.py``, ``tests/test_supply.py``, ``tests/test_static.py``, ``tests/test_compliance.py``, each case seen to fail under its mutation in a copy
   * - R33
     - The supply sequence toggled 83 inputs in 18 clocks, while a DWA selector at count 4 toggles all eight every clock, so the row was not judged at the highest activity.
     - medium
     - The sequence holds eight clocks of count 4 inside the measured window (105 toggles, 99 measured). On the extracted block at 1.2 V the row reads 23.12, 23.12 and 23.10 uA at tt, ss and ff, 22.90 uA at ss, -40 C and 28.06 uA at ff, 85 C, against 22.80, 22.79, 22.79, 22.59 and 27.61 uA with the earlier sequence (DAC top cell, Supply bench and Corner crossings, on commits 241a78f and 0698088). Every point holds under 30 uA.
     - ``tests/test_dem.py`` (the stretch and its seven all-toggling edges, a sequence too short for it is refused), ``tests/test_supply.py`` (the committed file equals the generator's), row ``supply_current``

Findings of the work on the primitives
--------------------------------------

These came up while the primitives were built and checked. They change no limit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The ring rule groups gates by W and L and finds grids of single gates, so an array whose unit holds two or more fingers splits into separate column groups and reports no array.
     - medium
     - The rule gathers gates into units before it looks for a grid: gates on one merged diffusion first, then single gates, then fingers on separate diffusions joined by the finest step of their row or column.
     - ``tests/test_rules.py`` (two-finger, staggered and split-finger units without a ring fail, with a ring and tied units pass, a unit with one finger untied is active, three-finger units are not read as arrays of fingers)
   * - P2
     - The guard ring is placed from the enclosed cells' outlines, so it sits exactly at difftap.3 only where a template's diffusion lies at the edge margin of its outline, and farther out elsewhere.
     - medium
     - Every ELKAR template keeps diffusion and taps at least that margin inside its outline, so the ring is never closer than the rule.
     - ``tests/test_primitives.py`` (ring at 0.27 um from a tap strip on every side), fault ``guard_ring_spacing`` (caught by ``drc:dac_array``)
   * - P3
     - A PMOS poly contact placed at the NMOS spacing lies within 0.235 um of the p+ diffusion (licon.9 with psd.5a).
     - high
     - ``pmos_lvt`` raises its poly contact row by the psdm enclosure and the licon.9 spacing.
     - ``drc:dac_bias``
   * - P4
     - The rule links gates to their nearest neighbours along rows and columns, so a channel wider than the pitch between two groups of columns (or rows) splits the array in two. Where each part holds fewer than three columns, the rule finds no array: a 4 x 4 array with a 1.5-pitch channel between its column pairs, no ring and no dummies passes.
     - medium
     - Each axis of a grid may hold one channel wider than its pitch. Units are linked across a step wider than both neighbouring steps if it is under twice the narrower of them and no tap lies on the line between the two units, so a guard ring between two arrays still keeps them apart. Nine or more equal gates left in no array are named in a note.
     - ``tests/test_rules.py`` (the 4 x 4 case fails, a channel between columns or between rows with its ring and dummies passes, two ringed arrays 1.5 pitches apart stay two, two channels are named in a note)
   * - P5
     - A channel of two pitches or more is not crossed, so a 4 x 4 array with such a channel between its column pairs, no ring and no dummies reports no array and passes, with a note naming its 16 gates.
     - low
     - None. The bound keeps two arrays that share one ring from being read as one array with fewer perimeter positions. Every ELKAR array has one pitch in each direction today.
     - ``tests/test_rules.py`` (expected failures at 2 and 2.05 pitches), listed as a miss in ``doc/primitives.rst``
   * - P6
     - A probe of the rule with 61 drawn cases found arrays it passed without a ring or dummies. Mirrored rows or columns (steps of 3 and 1.8 um), a pitch snapped to steps of 2.000 and 2.005 um and dummies tied only through met5 have been mended. Alternate rows offset by half a pitch (a brick pattern) still fill no grid and pass with a note.
     - low
     - Mirrored cells are read as a grid of repeating steps, one grid step per pitch is allowed, and the rule connects via4 and met5. None for the brick pattern, which no ELKAR array uses.
     - ``tests/test_rules.py`` (mirrored rows and columns with and without a ring, a snapped pitch, a met5 tie, and the brick case as an expected failure)
   * - P7
     - The same probe: dummy rows and columns placed 2 um from a 3 x 3 array of 2.5 um pitch fill no grid, so the array passes with a note.
     - medium
     - None yet. Every ELKAR dummy ring keeps the pitch of its array.
     - ``tests/test_rules.py`` (expected failure), listed in ``doc/primitives.rst``
   * - P8
     - The same probe, as a false alarm: perimeter dummies 0.8 um wide around 1 um actives form no array with them, and the actives fail as a 3 x 3 array whose perimeter is active. Dummies of fewer fingers than the units do the same.
     - medium
     - None yet. ELKAR dummies are the active segment itself.
     - ``tests/test_rules.py`` (expected failure for the W case), listed in ``doc/primitives.rst``
   * - P9
     - The same probe, as a false alarm: a dummy unit made of two series gates on one diffusion leaves its middle node on no net but its own, so every such dummy reads as active. A dummy with an uncontacted diffusion end does the same.
     - medium
     - None yet. Accepting a node that no other device touches would change the plan's definition of a dummy, so it waits for a review of that change. ELKAR segments are single gates today.
     - ``tests/test_rules.py`` (expected failure for the stack), listed in ``doc/primitives.rst``
   * - P10
     - The same probe, as a false alarm: a tap row across the array joined to the ring gives the ring two holes, and the rule finds no closed ring.
     - medium
     - None yet. No ELKAR array has a tap row inside its ring.
     - ``tests/test_rules.py`` (expected failure), listed in ``doc/primitives.rst``

Findings of the work on the top cell
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Nine operating points on the RC-extracted ``dac8`` took 16.8 s a sample with the default solver, three of them with gmin stepping, which would put the static rows and the ``wide_unit`` fault over the CI budget on 2 cores.
     - high
     - KLU for every simulation, and a node set on ``IREF`` and ``VCAS`` with reltol 1e-6 in the static deck: 2.5 to 3.0 s a sample, with the levels within 3e-15 A (DAC top cell, Static bench, timed in a clone of commit 49fa6d6). The node set does not remove the stepping in every sample.
     - CI stage times; the comparison is recorded in ``doc/dac8.rst``
   * - T2
     - On a falling ``D`` the driver's common node still dips 24 mV in the schematic and 33 to 40 mV on the extracted cells (DAC top cell, Switch drivers, on commit 49fa6d6), because the switch gates feed charge through as they move, although the gates cross above 1.07 V.
     - medium
     - None needed. In ``dac8`` the dip is 23 to 27 mV at 1.08 V (the corner run of the settling bench on commit 1136a7a), and the settling rows hold with 12 ns of margin or more at every corner and crossing.
     - ``benches/dip.sp``, ``benches/glitch.sp``, rows ``settling`` and ``settling_nominal``
   * - T3
     - The array's ports came down where the array's chains ended, not above the cells that take them.
     - medium
     - ``unit_array`` moves each port along its own met3 track over the bottom dummy row to a free met2 track in a window that the top cell gives (``layout/dac8_floorplan.py``).
     - ``lvs:dac8``, ``make rules``
   * - T4
     - Under mismatch ``VCAS`` spreads with a sigma of 7 to 8 mV, mostly from the copy and the PMOS mirror of the bias branch, which is more than the 13 mV saturation margin of the top segment at two sigma. A block in such a sample has all its stacks nearer the edge at once.
     - low
     - None yet. The 200-sample sigmas and the yield run include the spread, since every device of the bias branch carries its mismatch, and every row holds there. Larger mirror devices would narrow it.
     - ``benches/unit.sp`` prints ``vcas_v`` per sample (User guide to the primitives, Corner crossings); ``make yield``

Findings of the work on the dynamic benches
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The settling bench takes each step's final value from the last 10 ns of its 100 ns code, so a tail much slower than the window (300 nA over 2 us) passes although the current would leave the 80 nA band after it.
     - medium
     - None. Found by reasoning over the bench. The waveforms at every corner and crossing move by at most 3.7 nA from 60 ns after an edge, which is the main pole's remainder, and the cascode-gate rail moves by less than 3 mV.
     - ``tests/test_settle.py`` (expected failure), listed as a miss in ``doc/dac8.rst``
   * - D2
     - In the switching charge bench the trapezoid rule rings from sample to sample on the current of the ideal output sources, which moved the charge figures and made a crossing measure find the first spike.
     - medium
     - The bench integrates with Gear's method, and its charges are checked on an ideal block with a known delay. The supply bench keeps the trapezoid rule, whose average over whole clocks agrees with a 0.1 ns step to 0.002 uA (DAC top cell, Supply bench, in a clone of commit 49fa6d6).
     - ``tests/test_glitch.py``, ``doc/dac8.rst`` (switching charge, supply bench)
   * - D3
     - With the outputs 0.4 V apart at 1.2 V, one element's charge error reaches -57 fC a pulse at ff, 85 C, 11.6 % of the charge of a clock, against 1.2 to 5.9 % at 1.08 V (DAC top cell, Switching charge).
     - low
     - None in the block. The common node swings by 184 mV between the outputs at 1.2 V, against 87 mV at 1.08 V, both at tt (the glitch run in a clone of commit 49fa6d6). A load that holds both outputs near one voltage keeps the error under 0.5 %, and the loop study must name it.
     - ``benches/glitch.sp`` at the corners and crossings, ``doc/dac8.rst``

Findings of the work on the views
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - A Verilog-A model with ``OUTP`` and ``OUTN`` swapped gave no figure at all on the static comparison, because the static post script refuses a full scale that is not positive, and the sign-off did not count the error as the row failing (``signoff run -j 6 signoff/dac.toml`` on commit 3644b97).
     - high
     - The static comparison reads the nine levels of each output from the deck's file, so the swapped model gets a ratio far above 1.
     - ``[[fault]] veriloga_swapped_outputs``, ``tests/test_veriloga.py``
   * - V2
     - The model settles both outputs as the taking one does, so the releasing output settles 2.6 ns (8.8 %) later in the model than in the extracted block at tt.
     - low
     - None. One time constant per element keeps the model simple, and the slower side is the conservative one. The tolerance is 15 %.
     - row ``veriloga_settle`` (ratio 0.588), ``doc/views.rst``
   * - V3
     - The reference charges about 23 pF of array gate before the units conduct, so the full scale needs 8.4 to 10.4 us after ``IREF`` is applied at the three corners. The model's ``IREF`` node has no capacitance and starts at once.
     - low
     - None in the block, because the converter's reference comes up once at power-on. The datasheet gives the time and the model's limits name it.
     - stretch row ``startup_time``, ``doc/dac8.rst`` (Start-up bench)
   * - V4
     - A LEF with its shapes moved to a lower-left corner at (0, 0) and ``FOREIGN dac8 1.775 47.750`` failed the sign-off's ``lef`` check at every pin and piece of metal, as if the offset were not applied.
     - low
     - The LEF keeps the GDS coordinates and moves the corner with ``ORIGIN 1.775 47.750``, which LEF defines as the same placement, and the check passes it.
     - sign-off ``lef`` and ``rebuilt`` on ``dac8``
   * - V5
     - The symbol check compares pin boxes, instance nodes and subcircuit ports, and cannot see the text drawn beside a pin, so a symbol whose ``OUTP`` and ``OUTN`` labels alone were swapped would pass.
     - low
     - None. Found by reasoning over the check. The pin names on the boxes are what netlisting uses.
     - ``doc/views.rst`` names it

Findings of the loop study
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The stretch row ``loop_sfdr_dwa`` (100 dB on the worst of 40 samples) is missed by sample 31 at 99.98 dB, its third harmonic. The ideal DAC in the same loop gives 102.0 dB, from the 2-bit quantizer's own third harmonic at -6 dBFS, so the bound leaves the DAC 2 dB. The sign-off refuses a pending row under a stretch row ("nothing fails under the pending row").
     - low
     - None in the block, because a stretch row gates nothing and the element errors behind it are the sized mismatch. The miss stands in ``signoff/pending`` as the row ``elkar:loop:sfdr_dwa``, narrowed from the locked loop row, with its best figure, and the sign-off prints it as missed on every run.
     - the ``loop`` bench, ``signoff/pending``, ``doc/dem.rst`` (Converter loop study)

Findings of the oscillator studies
---------------------------------

A review of the restored ring, given only the specification and the plan, worked its cases through the schematic before the layout, at the three corners, both crossings and both crossings with the capacitor corner the other way. Findings O6 and O7 came from the first extracted runs, O8 and O9 from the second layout, and O10 from the relaxation oscillator's power-up bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - The supply sensitivity misses 30 %/V at both crossings with opposite signs, +57 %/V at ss, -40 C and -41 %/V at ff, 85 C (+43 and -36 %/V with the capacitor corner the other way). The restoring inverters cancel the ramps only while the sum of the thresholds is near VDD. No restoring length or width and no fixed resistor share closed the gap of 82 to 148 %/V between the two.
     - high
     - Open. On the extracted cell of commit 926c45b the crossings read +67.4 %/V at ss, -40 C and -59.0 %/V at ff, 85 C. A share from VDD through a PMOS diode (W 0.42, L 1) and 0.8 Mohm into ``IREF``, which flows only where the thresholds are low, with the restoring PMOS at W 1.68 um, gave +1, +7, 0, +22, -24, +17 and -21 %/V at the seven corners in the review's schematic runs, with an ideal resistor. It needs the kit's poly resistor, recentring and a new layout, and is not built. The crossings are not corners of the specification, so no row covers them.
     - ``doc/ring_osc.rst`` (Schematic study, Corner crossings)
   * - O2
     - The design crossings pair R and C as the DAC does, which partly cancels the MiM spread. ss, -40 C with C high ran at 5.83 MHz and ff, 85 C with C low at 10.28 MHz, outside the window of 6.144 to 10.24 MHz, because the restoring inverters' delay is a large share of the period.
     - medium
     - Open, with O1. The three corners of the specification pass.
     - the review's schematic runs, ``doc/ring_osc.rst`` (Corner crossings)
   * - O3
     - With ``EN`` low, ``CLK`` goes high at power-up until the reference has charged the starvers' gates, for 60 to 337 ns after a 100 ns supply ramp at every corner, and crosses mid-supply twice at ss, -40 C on a 5 us ramp.
     - medium
     - Fixed in commit 926c45b. ``CLK`` is buffered from the enable inverter's output ``A1``, which ``EN`` low holds low through the NAND whatever the bias and the ramps do. With a 100 ns supply ramp ``CLK`` peaks at 9.9 to 34.9 % of the final supply while the supply is under the thresholds, never crosses half of it, and stays under 10 % from 51.5 to 62.7 ns on at the five corners. No row covers power-up.
     - ``benches/ring_powerup.sp`` with ``benches/powerup.py`` and ``tests/test_powerup.py``, ``doc/ring_osc.rst`` (Sign-off)
   * - O4
     - When ``EN`` falls 0.87 to 0.90 of a period after a rising edge, one more full-swing pulse of 0.16 to 0.24 of the high time leaves ``CLK``, and a high phase cut by ``EN`` can be as short as 0.53 of normal. ``CLK`` is below 10 % of VDD within 0.29 periods at every phase, so the bench's stop check passes.
     - medium
     - Open. With ``CLK`` taken from ``A1`` since commit 926c45b, ``EN`` falling during a high phase now ends that phase within the buffer's delay, so a short high pulse remains possible. A clock-gating latch that takes ``EN`` while ``CLK`` is low and stops the ring from the latched enable removes it, and is not built. A trial on the schematic that stops the ring from ``EN`` or ``A1`` (a NOR and an inverter, six devices, so the ring runs on until ``A1`` has fallen) kept every high phase within 0.1 % of its normal width with ``EN`` falling at ten phases of a period at tt, and its power-up runs stayed under 24 % of the supply with no crossing at five corners. It is not in the cell, because it needs the layout redrawn and signed off again.
     - none yet
   * - O5
     - At ss, -40 C and 1.03 V the PMOS bias leaves the copy ``XN1`` 0.195 V against its 0.127 V saturation voltage, so it carries 1.83 uA, and the PMOS starver has 0.193 V against 0.142 V when the stage switches.
     - low
     - None. An ideal copy moved that crossing only from +57 to +53 %/V.
     - the review's schematic runs
   * - O6
     - The extracted ring moves +86, +92 and +87 %/V at tt, ss and ff against +4, +13 and +2 %/V on the schematic. The wiring between each starver and its inverter device (``SP1`` to ``SP3``, ``SN1`` to ``SN3``) carries 16 to 20 fF, because the starvers sit in the matched mirror rows away from the stages. That charge is shared onto the node capacitor at each switching, by an amount that grows with VDD. 18 fF added to those nodes in the schematic gave +53, +65 and +47 %/V.
     - high
     - Fixed in commit 926c45b without moving the starvers out of the mirror rows. Their drains are strapped only over their own units, ``SN`` runs on short met3 rows and ``SP`` on met4 rows 1.36 um apart, which leaves 3 to 6 fF on those nodes. The buffer moved from ``R1`` to ``A1``, and the restoring inverters (L 1 um), the NAND (L 1.5 um) and the MiM (5.7 x 4.8 um) were recentred on the extracted cell: 11.2, 17.8 and 13.6 %/V at tt, ss and ff, at 8.216 MHz at tt, 1.2 V.
     - row ``supply_sensitivity`` in ``signoff run signoff/ring.toml``, ``doc/ring_osc.rst`` (Sign-off)
   * - O7
     - ngspice drops the temperature coefficient of the xhigh_po body, because the kit writes the body as a voltage-dependent resistor. One 10 um segment gave 73,546.6 ohm at 25 C and 73,530.4 ohm at 85 C, where the model's -1.47e-3 per kelvin gives about 8 % less.
     - medium
     - None in the ring, which has no resistor. The relaxation oscillator's period rests on one, so its sign-off must carry the drift another way.
     - ``doc/primitives.rst`` (poly_res)
   * - O8
     - Two nets' met3 rows at one height merged where their via landings touched, first ``X3`` with the buffer and then ``SN1`` to ``SN3``. Both were one shape on one layer, so drc passed, and only lvs found them.
     - medium
     - Fixed. The ring's router refuses a row whose landings would come within the met3 pitch of another net's row at the same height.
     - ``tests/test_ring_layout.py`` (rows of two nets, both orders)
   * - O9
     - The restored nodes' wiring adds to the supply sensitivity as much as the starved drains do. In the schematic with the extracted loads, taking 6 to 7 fF off ``R1``, ``R2`` and ``X3`` removed 9 to 14 %/V, and taking the starved drains from 4 to 7 fF down to 1 fF removed 11 %/V.
     - medium
     - Fixed with O6, by the buffer's move and the shorter restoring inverters. The ring is now balanced on its extracted wiring, and its schematic alone falls by 17 to 23 %/V, so a layout change that moves these loads must be rerun on the extracted cell.
     - ``doc/ring_osc.rst`` (Supply compensation, Schematic study)
   * - O10
     - With ``EN`` held low through a 100 ns supply ramp, the relaxation oscillator's ``CLK`` rises to the full supply and stays high until 118 to 205 ns at the five corners and both crossings (schematic of commit cacc760), because the comparators' outputs lie low until their bias has come up, which sets ``QB`` high although ``EN`` holds ``Q``. The clock bench starts from the operating point, where ``EN`` low holds ``CLK`` low.
     - medium
     - Open. A trial on the schematic with the buffer's first inverter made a NAND of ``QB`` and ``EN`` (two devices more) kept ``CLK`` under 4 % of the supply through the ramp at all seven corners, and moved the frequency by at most 0.12 % and the sensitivity by at most 0.2 %/V against the cell's figures of commit cacc760. It is not in the cell yet, because the layout was being drawn on the present schematic.
     - ``benches/relax_powerup.sp`` with ``benches/powerup.py`` in ``benches/relax_design.toml``, ``doc/relax_osc.rst`` (Benches)
