Relaxation oscillator
=====================

``relax_osc`` is the second clock source of the converter, a relaxation oscillator that runs at 8.3 MHz at tt and 1.2 V. Two capacitors hang from ``VDD``, one on each ramp node ``RA`` and ``RB``. While one ramp runs, a single sink that copies the 2 uA reference discharges it, and the other capacitor is held at ``VDD`` by its reset switch. A comparator on each ramp fires when the ramp crosses the reference level ``VREF``, which a copy of the reference current sets 309 mV below ``VDD`` across a resistor of xhigh_po. A latch of NAND gates then swaps the two sides. The half period is the ramp time, set by the resistor and the ramp capacitance, plus the delay of the comparator and the logic.

``EN`` low holds the latch with ``Q`` high through a third input of its NAND, gates both phases low, so that both capacitors sit at ``VDD`` and ``CLK`` is low, and leaves the sink with no path. The first ``EN`` edge starts ramp A at once, and ``CLK`` rises when ramp A fires, 17 to 32 ns later at the corners.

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
     - full-swing clock into 20 fF, the buffered ``QB`` of the latch

Devices
-------

Every device is a kit device: LVT MOS, ``sky130_fd_pr__cap_mim_m3_1`` and ``sky130_fd_pr__res_xhigh_po_0p35``. No instance carries ``m=``.

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - W / L (um)
     - Role
   * - reference diode
     - ``XN0A``, ``XN0B``
     - 4 / 16, two in series
     - takes ``IREF``
   * - reference copy and ramp sink
     - ``XNRA``, ``XNRB`` and ``XNSA``, ``XNSB``
     - 4 / 16, two in series each
     - 2 uA into the resistor and 2 uA out of the ramping node, the largest mirror devices
   * - reference resistor
     - ``XR1`` to ``XR9``
     - 0.35 / 21 each
     - three strings of three segments in parallel, 154.7 kohm
   * - reference capacitor
     - ``XKR``
     - 12 / 12 NMOS gate
     - holds ``VREF`` against the comparators' kickback
   * - ramp capacitors
     - ``XCA``, ``XCB`` and ``XKA``, ``XKB``
     - 2 x 2 MiM and a 4 / 6 NMOS gate
     - about 10 fF of MiM and 200 fF of gate on each ramp node, the MiM recentred for the extracted wiring
   * - steering switches
     - ``XNCA``, ``XNCB``
     - 1 / 1
     - connect the sink to the ramping node
   * - reset switches and dummies
     - ``XPRA``, ``XPRB`` and ``XPDA``, ``XPDB``
     - 2 / 1 and 1 / 1
     - reset a node to ``VDD``, and take back the charge of the switch as it opens
   * - comparator bias
     - ``XNBA``, ``XNBB``, ``XPB0``, ``XPB1``, ``XNT0``, ``XNL``, ``XPB2``
     - 2 / 16 (two in series), 8 / 2, 16 / 2, 8 / 2, 4 / 2, 4 / 4
     - a 1 uA copy turned into 2 uA tails and 1 uA loads at low drain voltages
   * - comparator pairs, tails and loads
     - ``XN1A``, ``XN2A``, ``XNTA``, ``XPLA`` and the same for B
     - 16 / 1, 8 / 2, 4 / 4
     - NMOS pair with a PMOS current-source load, the output ``OA`` falls when the ramp crosses ``VREF``
   * - latch
     - ``XPQ1`` to ``XNQB2``
     - 0.42 to 1.68 / 0.35 and 0.5
     - ``Q = NAND(OB, QB, EN)``, ``QB = NAND(OA, Q)``
   * - phase gates
     - ``XPGA1`` to ``XNHB``
     - 0.42 to 4 / 0.5
     - ``PA = Q AND EN`` and ``PB = QB AND EN``, with ``PAN`` and ``PBN`` for the dummies
   * - output buffer
     - ``XPO1`` to ``XNO2``
     - 0.42 to 1.68 / 0.5
     - drives ``CLK`` from ``QB``

Design notes
------------

Corners and the ramp capacitance
   The kit's xhigh_po moves by 15 % between its corners and the MiM by about 13 %, so the product of a resistor and a MiM capacitor spans 0.744 to 1.304 of its typical value, a ratio of 1.75, while the frequency row allows 10.24 / 6.144 = 1.67. Each ramp therefore carries an NMOS gate capacitor beside its MiM. The kit's NMOS gate capacitance held within 1 % over tt, ss and ff at -40, 27 and 85 C in a charge measurement over the ramp's window, so it narrows the spread of the ramp time. With about 200 fF of gate against 40 fF of MiM on each ramp, the schematic spans 7.24 to 9.80 MHz at 1.08 V, a ratio of 1.35. The gate capacitance over the ramp's window grows by about 2 % per 100 mV of supply at every corner (a W 5 um, L 5 um gate measured alone), because the bottom of the ramp lies near the threshold, so it pulls the frequency down as the supply rises. That offsets the comparator, which speeds up with the supply at ss and -40 C: in one step of the design, moving capacitance from the MiM (a side of 8.05 um to 6.05 um, then to 4.3 um) to the gate (L of 3 um to 5 um, then to 7 um) brought the sensitivity at ``slow_rc`` from 18.4 to 14.3 %/V and then from 14.7 to 11.5 %/V, with the period held within a few percent. Those were probe runs outside the committed benches.

The resistor's temperature drift in ngspice
   One 10 um ``sky130_fd_pr__res_xhigh_po_0p35`` alone read 73,539.7, 73,545.5 and 73,529.5 ohm at -40, 27 and 85 C on the kit's typical library, within 0.02 %. The kit writes the body as a resistor whose value depends on the voltage across it, with a model of ``tc1 = -1.47e-3 - 5e-7 rs`` per kelvin (-2.47e-3 at 2,000 ohm per square), and ngspice drops that coefficient, as the design review states in finding O7. The design uses what the simulator does: the resistor has no drift, the frequency's temperature dependence comes from the MOS devices alone, and no temperature compensation is used, because the five corners and both crossings fit the window without one. If the kit's coefficient holds on silicon, the resistor is 17 % higher at -40 C and 14 % lower at 85 C than at 25 C. With the ramp at about three quarters of the half period, an estimate and not a simulation puts ``slow_rc`` near 6.4 MHz and ``fast_rc`` near 10.9 MHz, and the second lies outside the row. That case would need a current with the opposite drift in the resistor branch.

The ramp's start level
   The sink is steered between the two nodes, so a node under reset carries no sink current, and a half-size dummy PMOS driven in antiphase takes back the charge of the reset switch as it opens. The start level is the ramp's voltage as its phase crosses VDD / 2, measured by ``benches/relax_study/start_level.sp`` on the fourth ramp of each side. It lies 0.5 to 2.1 mV above ``VDD`` and moves by 0.9 to 6.4 mV per volt between 1.03 and 1.13 V at every corner and crossing (table below), against 20 mV per volt.

Comparator headroom and offset
   The comparator's inputs sit near ``VREF``, about 0.31 V under ``VDD`` at tt and 0.36 V at the slow corners, so its tail keeps little room at 1.03 V and ss, -40 C. The tail is therefore biased apart from the reference mirror: a 1 uA copy feeds a wide PMOS diode, whose mirror feeds a tail diode of W/L 4 in weak inversion, so that neither the copy nor the tail needs more than about 0.1 V. The pair of W/L 16 runs in weak inversion for the lowest gate voltage. The loads are PMOS current sources of W/L 1, biased from their own diode through ``XNL``, so that their gate is a still node and the comparator's only slow node is its output. The swing was cut from 0.45 to 0.31 V to give the tail room at ``slow_rc``, and the offset was budgeted against it. The kit's threshold mismatch gives 1.9 mV for the pair of W 16 um and L 1 um. The load and the tail each shift the threshold by 2 nUt times their relative current error, about 2 mV each at their present sizes (PMOS W 4 um, L 4 um, and NMOS W 8 um, L 2 um), so the estimate comes to about 3.5 mV per comparator, above the 2.5 mV target. The group runs below measure what that costs in frequency.

Reference kickback
   While a ramp runs, the ramp side of the pair carries the tail current and its source follows the ramp, which pulls ``VREF`` through the gate capacitance of the other side. Without ``XKR`` the reference sat 40 to 80 mV under its DC level at the crossings. With ``XKR`` it sits about 20 mV under it.

Supply current
   The reference, the resistor branch and the sink take 2 uA each, the comparator bias 1 + 2 + 1 uA and the tails 2 uA each, about 14 uA with the logic at tt. The logic is drawn with L of 0.5 um, except the two latch inputs from the comparators, because a gate of L 0.35 um leaked about 0.25 uA at ff, 85 C. The highest supply current at 1.2 V is 17.9 uA at ``fast_rc``.

Area
   The drawn cell is 80.73 um by 49.26 um, 3,977 um2 against the 5,000 um2 row. The section Layout gives its rows.

Margin for the layout
   The layout adds wiring capacitance to the ramp nodes and delay to the comparators and logic, and both lower the frequency. The schematic keeps 4.3 % under 10.24 MHz at the fastest corner, 17.8 % over 6.144 MHz at the slowest, and 3.0 % under and 7.2 % over the nominal row's bounds at tt and 1.2 V. A drop of up to 7 % keeps the nominal row, and the fast corners gain margin by it.

Schematic study
---------------

The figures were run with ``signoff sim benches/relax_design.toml relax relax_supply --schematic --corner tt,ss,ff,slow_rc,fast_rc,ss_cold,ff_hot --samples 0`` at 1.08 V, the same with ``relax --at vdd=1.2`` at 1.2 V, and ``relax_start --at vdd=1.03,1.13`` for the start level, on commit cacc760. The crossings are ss at -40 C with R and C low (``ss_cold``) and ff at 85 C with R and C high (``ff_hot``). The sensitivity is given with its sign, (f(VDD + 50 mV) - f(VDD - 50 mV)) / f / 0.1 V at 1.08 V, where the row takes its magnitude. The start level is the mean of both ramps.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 1.08 V (MHz)
     - f at 1.2 V (MHz)
     - duty (%)
     - sensitivity (%/V)
     - supply at 1.2 V (uA)
     - start (ns)
     - start level, 1.03 / 1.13 V (mV over VDD)
   * - tt
     - 8.382
     - 8.341
     - 50.58
     - -0.3
     - 15.36
     - 23.2
     - 1.40 / 1.56
   * - ss
     - 7.266
     - 7.260
     - 50.68
     - +7.9
     - 15.23
     - 28.7
     - 1.37 / 1.46
   * - ff
     - 9.764
     - 9.705
     - 50.50
     - -2.5
     - 15.36
     - 19.2
     - 1.40 / 1.99
   * - ``slow_rc``
     - 7.238
     - 7.244
     - 50.51
     - +6.0
     - 14.06
     - 31.8
     - 0.58 / 1.07
   * - ``fast_rc``
     - 9.795
     - 9.695
     - 50.54
     - -5.6
     - 17.90
     - 17.7
     - 1.37 / 1.55
   * - ``ss_cold``
     - 9.360
     - 9.406
     - 50.63
     - +8.5
     - 14.43
     - 22.6
     - 0.64 / 1.28
   * - ``ff_hot``
     - 7.475
     - 7.396
     - 50.42
     - -6.5
     - 17.13
     - 25.3
     - 1.34 / 1.50

Every run had no idle toggles. Against the rows, the frequency spans 7.24 to 9.80 MHz at 1.08 V (6.144 to 10.24 MHz), tt at 1.2 V reads 8.341 MHz (7.782 to 8.602 MHz), the duty lies within 0.7 % of 50 %, the sensitivity reaches 8.5 %/V (15 %/V), the start 32 ns (1,000 ns), and the supply current 17.9 uA (20 uA).

Mismatch budget
---------------

``signoff sim benches/relax_design.toml relax --schematic --corner tt --samples 40`` on commit cacc760 gave a frequency spread (sigma over mean, n - 1) of 1.39 % over 40 samples at tt and 1.08 V, 8.161 to 8.671 MHz about a mean of 8.379 MHz, against the row's 1.5 %. The duty spread 49.9 to 51.6 %. The plan's budget was 1.2 %, and a 40-sample sigma spreads by about 11 %, so the margin is thin.

``benches/relax_study/mismatch_parts.py`` runs the clock bench at tt with the kit's mismatch on in one device group at a time, giving every other instance ``mult=1e12``, which in this kit's models divides only the mismatch terms of the MOS devices, the resistor and the MiM. The same fixed seeds serve every group.

``python3 benches/relax_study/mismatch_parts.py 40 4`` on commit 4d48229, the schematic of commit cacc760, gave the split below over 40 samples at tt.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - sigma / mean of the frequency (%)
   * - every device
     - 1.395
   * - comparators and their bias
     - 1.381
   * - resistor
     - 0.443
   * - mirror copies
     - 0.364
   * - latch and switches
     - 0.162
   * - capacitors
     - 0.010

The groups add in quadrature to 1.50 %, near the 1.40 % of the whole. The comparators rule the spread, more than twice the plan's budget of about 0.6 % for each source, while the mirror copies and the resistor sit within it. The comparators' threshold rests on the ratio of each load's current to half its tail's, and the bias chain that sets both ratios is shared by the two comparators, so its error moves both half periods the same way and does not average. A comparator whose trip point rests on its pair alone, with a mirror load, is the fix that this points to, and the subsection below studies it without building it into the cell. A split of the comparator group over 20 samples (a probe script outside the committed benches, on the same schematic) gave the pairs 0.32 %, the loads 0.21 %, the tails 0.60 % and the bias chain 0.96 %. The load-to-tail ratio rests on ``XNL`` and ``XPB2`` in the bias chain, and both comparators share them. Scaling W and L together, ``XNL`` to 12 / 6, ``XPB2`` and the loads to 8 / 8, and the tails and ``XNT0`` to 16 / 4, brought the 40-sample spread to 0.98 % on the schematic, but the larger output and tail nodes slowed the comparators, and the frequency fell by 10 % (7.54 MHz at tt), with 12.2 %/V at ``slow_rc``. Keeping the loads at 4 / 4 gave 7.83 MHz and 14.1 %/V at ``slow_rc``. Neither is taken, because the layout was being drawn on the present sizes.

Mirror-load comparator
~~~~~~~~~~~~~~~~~~~~~~

``cells/relax_osc.spice`` is unchanged. ``benches/relax_study/mirror_load.spice`` is a study form, a subcircuit ``relax_osc`` with the cell's ports that the design benches run in place of the cell through ``-D schematic=``. In it each comparator's pair drives a PMOS current mirror, with the diode on the ramp side and the output on the reference side, so that ``OA`` and ``OB`` still fall when the ramp crosses ``VREF`` and the latch needs no inverter. The trip point then rests on the pair and the mirror, and the tail's current sets only the speed. The tails keep their own low-voltage bias (finding R28). The rest is the cell's, except the ramp capacitors, which were scaled down to recentre the frequency.

.. list-table::
   :header-rows: 1

   * - Devices
     - Cell, W / L (um)
     - Study form, W / L (um)
   * - pairs ``XN1A``, ``XN2A`` and the same for B
     - 16 / 1, ramp side drains to ``VDD``
     - 16 / 1, ramp side drains into the mirror diode
   * - loads ``XPLA``, ``XPLB``
     - 4 / 4, current sources from ``XPB2``
     - 64 / 0.75, mirror outputs
   * - mirror diodes ``XPMA``, ``XPMB``
     - none
     - 64 / 0.75
   * - load bias ``XNL``, ``XPB2``
     - 4 / 2 and 4 / 4
     - none
   * - ramp MiM ``XCA``, ``XCB``
     - 4.36 x 4.36
     - 4.04 x 4.04
   * - ramp gates ``XKA``, ``XKB``
     - 4 / 7.2
     - 4 / 6.2

With the cell's capacitors, a probe with a mirror of 32 / 1 read 7.93 MHz at tt and 1.2 V, 2 % over the nominal row's lower bound, and the wider mirror of the form is slower still. The MiM area and the gate area were therefore both scaled to 0.86 of the cell's, which keeps the gate's share of the ramp capacitance and brings tt at 1.2 V to 8.36 MHz. The ramp side of the pair now drains into the diode, which sits 0.37 V under ``VDD`` at tt and 0.59 V at ss, -40 C with the whole tail current at the top of a ramp. At ss, -40 C that leaves the ramp-side device 25 mV from drain to source, in triode, and its channel loads the ramp. The mirror is therefore wide and short, for the lowest diode voltage, and the pair keeps its size. In probe runs outside the committed benches, with the cell's ramp capacitors, mirrors of 4 / 4 and 16 / 2 lowered the frequency at tt and 1.08 V by 19 % and 8 % against the cell, and pairs of 24 / 1 and 32 / 1 with mirrors of the same size raised the sensitivity at ``slow_rc`` to 16 and 19 %/V.

A second probe gave the offset, as the sigma of the input at which the output crosses ``VDD`` / 2, from a DC sweep of 200 copies of one comparator with an ideal 2 uA tail and the reference input at 0.77 V. It read 2.45 mV at tt, 2.40 mV at ss, -40 C and 2.51 mV at ff, 85 C, at 1.08 V, with the pair alone at 1.98 mV and the mirror alone at 1.62 mV at tt. The form meets the 2.5 mV target and no more, since a 200-copy sigma spreads by about 5 %. A mirror of 96 / 0.75 gave 2.32 mV and lowered the frequency by another 6 %. The four mirror devices are 64 um wide, and by the area estimate of the design notes they add about 500 um2 to the cell, for about 4,200 um2 against the 5,000 um2 row.

The output node is slower than the present comparator's, because the diode is a second moving node where the present loads hang from a still bias gate. In transient probes at 1.08 V, averaged over eight to ten edges, ``OA`` reached ``VDD`` / 2 17.0 ns after the ramp crossed ``VREF`` at tt and 15.4 ns at ``slow_rc``, against 11.6 and 10.7 ns for the cell, and it fell from 80 to 50 % of ``VDD`` in 7.9 and 7.6 ns, against 6.3 and 5.5 ns. At tt the ramp passed ``VREF`` by 129 mV before the output switched, against 80 mV, and the ramp took 40.2 ns of the 59.5 ns half period, against 45.5 of 60.1 ns.

The figures below were run on commit 519d3fb with ``signoff sim benches/relax_design.toml relax relax_supply --schematic -D schematic=benches/relax_study/mirror_load.spice --corner tt,ss,ff,slow_rc,fast_rc,ss_cold,ff_hot --samples 0`` at 1.08 V and the same ``relax`` bench with ``--at vdd=1.2`` at 1.2 V. The sensitivity is signed, as in the schematic study.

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
     - 8.411
     - 8.363
     - 50.54
     - -1.3
     - 14.54
     - 24.6
   * - ss
     - 7.318
     - 7.301
     - 50.63
     - +5.6
     - 14.37
     - 29.9
   * - ff
     - 9.780
     - 9.716
     - 50.47
     - -3.0
     - 14.60
     - 20.7
   * - ``slow_rc``
     - 7.165
     - 7.230
     - 50.47
     - +13.8
     - 13.31
     - 33.9
   * - ``fast_rc``
     - 9.494
     - 9.384
     - 50.44
     - -7.3
     - 16.92
     - 20.0
   * - ``ss_cold``
     - 8.916
     - 9.050
     - 50.56
     - +18.3
     - 13.62
     - 26.8
   * - ``ff_hot``
     - 7.526
     - 7.432
     - 50.35
     - -9.1
     - 16.24
     - 26.2

Every run had no idle toggles. At the five corners of the specification every row that a schematic can show holds. The frequency spans 7.17 to 9.78 MHz at 1.08 V, 16.6 % over 6.144 MHz and 4.5 % under 10.24 MHz, tt at 1.2 V reads 8.363 MHz, and the supply current peaks at 16.9 uA. The sensitivity reaches +13.8 %/V at ``slow_rc``, against +6.0 %/V for the cell, and +18.3 %/V at ``ss_cold``, against +8.5 %/V, which is above 15 %/V but is a crossing and not a corner of the specification. Two causes add. The longer comparator delay is a larger share of the half period, and the ramp-side device of the pair, in triode at the top of the ramp, leaves triode earlier at a higher supply, since its threshold rises with its source voltage through the body effect. That cancels the growth of the gate capacitor with the supply, which the cell relies on. In a transient probe at ``slow_rc``, the ramp time grew by 0.11 ns from 1.03 to 1.13 V, against 0.47 ns for the cell, and by 0.40 ns with the body of that device tied to its source, a change that only shows the cause and is not part of the form.

``signoff sim benches/relax_design.toml relax --schematic -D schematic=benches/relax_study/mirror_load.spice --corner tt --samples 40`` on the same commit gave a frequency spread of 1.07 % over 40 samples at tt and 1.08 V, 8.267 to 8.664 MHz about a mean of 8.407 MHz, against 1.395 % for the cell. The duty spread 49.7 to 51.2 %. The split below used the functions of ``benches/mismatch_groups.py`` in a scratch script with the groups of ``benches/relax_study/mismatch_parts.py``, except that the comparator group holds the pairs, mirrors, tails and tail bias. It ran 40 samples at tt with the same seeds, and the first row is the 40-sample run above.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - sigma / mean of the frequency (%)
   * - every device
     - 1.073
   * - comparators, their tails and tail bias
     - 0.957
   * - resistor
     - 0.384
   * - mirror copies
     - 0.332
   * - latch and switches
     - 0.227
   * - capacitors
     - 0.010

The groups add in quadrature to 1.11 %, near the 1.07 % of the whole. The comparator group falls from 1.381 % in the cell to 0.957 % and still rules the spread. A split of that group over 20 samples, in a second scratch script on the same seeds, gave the pairs and mirrors 0.415 %, the tails 0.240 % and the tail bias chain (``XNBA``, ``XNBB``, ``XPB0``, ``XPB1``, ``XNT0``) 0.939 %. The trip point no longer rests on the tail, but the comparator's delay is now about 17 ns of each half period and rests on the tail current. Both comparators take that current from the same bias chain, so its error moves both half periods the same way and does not average. Larger devices in the bias chain are the next step that this points to, and they were not tried.

Layout
------

``layout/relax_osc.py`` writes ``build/gds/relax_osc.gds``. Before it draws, it prints the floorplan from the templates' sizes, and the table below is that print. The rows stack from the bottom, with a p+ tap row under the reference pairs and under the comparators, the n+ tap row between the two PMOS rows and a p+ tap row on top, each 0.68 um tall, all inside one p+ guard ring. The two PMOS rows share one n-well.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Width (um)
     - Height (um)
   * - reference pairs
     - ``XNRA``, ``XNRB`` and ``XN0A``, ``XN0B``, two stacked fingers on one VSS column
     - 65.78
     - 7.48
   * - sink pairs
     - ``XNSA``, ``XNSB``, and ``XNBA``, ``XNBB`` at W 2 um beside them
     - 66.70
     - 6.80
   * - comparators
     - the two pairs, and the tail mirror ``XNT0``, ``XNL``, ``XNTA``, ``XNTB``
     - 65.78
     - 8.16
   * - loads
     - the load mirror ``XPB2``, ``XPLA``, ``XPLB``, the resets and their dummies, the bias mirror ``XPB0``, ``XPB1``
     - 63.48
     - 7.48
   * - logic PMOS
     - latch, phase gates and buffer
     - 20.70
     - 6.80
   * - logic NMOS
     - latch, phase gates, buffer, ``XNCA``, ``XNCB``, ``XKA``, ``XKB`` and ``XKR``
     - 68.54
     - 7.48
   * - resistor
     - ``XR1`` to ``XR9``, right of the lower rows
     - 7.39
     - 26.02

The rows and taps come to 78.39 um by 46.92 um inside the ring and 3,944 um2 with it. The drawn cell is 80.73 um by 49.26 um, 3,977 um2, against the 5,000 um2 row.

The long mirror devices were planned first, because they set the width. Each schematic device is one series pair of W 4 um, L 16 um gates, and LVS merges parallel devices but not series MOS chains. A unit of ``current_mirror`` is two fingers about one drain, which would draw each device as two chains of W 2 um in parallel, each with its own inner node, and that does not match the schematic device for device. The long pairs are therefore drawn on the ``nmos_lvt`` template with ``stack = 2``, one finger per device, so that two devices share one VSS column. The reference diode stands beside the resistor copy, and the sink and the comparator-bias copy stand in the row above, mirrored about the tap row between them. The reference is thus beside one copy and not among its copies, and dummies of L 16 um were left out because they would add 32 um to each row. The mirrors of L 2 um and 4 um are on ``current_mirror``, which needed no ``stack`` argument: the tail mirror (pattern ACDBDCA with the reference ``TB`` at the ends), the bias mirror (BAB) and the load mirror (BAC, the outputs on local straps).

Each comparator pair is drawn on one diffusion as ABBA ABBA, four fingers of W 4 um per device about a shared tail column, so that the ramp and ``VREF`` gates have one centroid. Both pairs have the same fingers and stand at one height. Each ramp MiM stands over its own gate capacitor, both at one height and with the same pad below for the top plate, and the layout test compares met3, met4, capm, via2 and via3 within 1.7 um of each. The MOS capacitors and the reset dummies use the template option ``tied_fingers``, which admits one net on both sides of a finger and is off by default.

The nets are joined by met2 verticals and one met3 row each, on the ring's ``Router``. A subclass keeps two nets' verticals on one track 0.76 um apart at their ends and two nets' rows at one height 1.03 um apart at their end vias, because the via2 landings reach past the wires' own ends. It also keeps one net's verticals a whole pitch apart, and lets a vertical cross a template jumper only on the jumper's own via. The ring's ``Router`` alone would pass rows whose end landings stand 0.09 um apart, which a trial order of this cell's nets drew and DRC refused. Each net takes the free track nearest its pins, and a net that finds none is moved to the front of the order and the cell is built again.

Sign-off
--------

``signoff run signoff/relax.toml --only drc,lvs,pex`` passes: no DRC violation, 67 devices and 5 ports matched, and 417.4 fF with 4,845 resistors of wiring in the RC extraction. The wiring on the nets that set the period, summed over every capacitor of the extracted netlist that touches the net, is given below.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - of it to VDD and VSS (fF)
   * - ``RA``
     - 23.9
     - 13.8
   * - ``RB``
     - 24.7
     - 11.7
   * - ``OA``
     - 8.8
     - 3.2
   * - ``OB``
     - 12.4
     - 4.8
   * - ``VREF``
     - 47.8
     - 24.6

The first extraction, with the ramp MiM at 4.36 um, ran at 5.99 MHz at tt and 1.08 V against 8.38 MHz for the schematic. Gathering the comparators, their loads and the latch into one column and each ramp's devices under its MiM brought it to 6.53 MHz. Probe runs on copies of that extracted netlist, each with the wiring capacitance of one group of nets removed, gave 7.10 MHz without the ramps' wiring, 7.06 MHz without the comparator outputs', 7.03 MHz without the latch and phase nets' and 6.72 MHz without the bias nodes'. Those were not committed benches. The ramp MiM was then recentred at the template's smallest side of 2 um in the schematic and the layout, which moves the schematic at tt to 9.21 MHz at 1.08 V and 9.16 MHz at 1.2 V. A probe run of the extracted cell with the wiring of every signal net removed gave 8.68 MHz at tt and 1.2 V, so the device junctions cost about 5 % and the wiring about 18 %.

``signoff sim signoff/relax.toml relax relax_supply --corner tt,ss,ff,slow_rc,fast_rc --at vdd=1.08,1.2 --samples 0 -j 4`` ran the extracted cell in 14 min 41 s on four cores. The duty and start are given at 1.08 V, and the sensitivity as the bench prints it, without its sign.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 1.08 V (MHz)
     - f at 1.2 V (MHz)
     - duty (%)
     - sensitivity at 1.08 V (%/V)
     - supply at 1.2 V (uA)
     - start (ns)
   * - tt
     - 7.167
     - 7.136
     - 51.43
     - 1.2
     - 16.28
     - 31.1
   * - ss
     - 6.364
     - 6.357
     - 51.58
     - 8.1
     - 16.01
     - 36.7
   * - ff
     - 8.121
     - 8.079
     - 51.37
     - 0.6
     - 16.42
     - 27.1
   * - ``slow_rc``
     - 6.071
     - 6.125
     - 51.66
     - 14.9
     - 14.74
     - 41.7
   * - ``fast_rc``
     - 8.409
     - 8.308
     - 51.22
     - 6.9
     - 19.24
     - 24.1

Every run had no idle toggles. Against the rows, the duty lies between 50.95 and 51.66 % (45 to 55 %), the sensitivity reaches 14.9 %/V at ``slow_rc`` (15 %/V), the start 42 ns (1,000 ns) and the supply current 19.2 uA at ``fast_rc`` (20 uA). The frequency misses two rows. At tt and 1.2 V it reads 7.136 MHz, 8.3 % under the nominal row's 7.782 MHz, and at ``slow_rc`` and 1.08 V it reads 6.071 MHz, 1.2 % under 6.144 MHz. The ramp MiM is already at its smallest side, so the layout cannot recentre the frequency further. Closing the gap takes a schematic change, such as a shorter gate capacitor ``XKA`` and ``XKB``, whose 200 fF sets most of the ramp, or a smaller delay in the comparators and the latch.

The gate capacitors ``XKA`` and ``XKB`` were then shortened from L 7.2 to 6 um in the schematic and the layout, and drc, lvs and pex pass again. ``signoff sim signoff/relax.toml relax relax_supply --corner tt,ss,ff,slow_rc,fast_rc --samples 0 -j 4`` and ``relax --corner tt --at vdd=1.2`` on the extracted cell gave the figures below, with the sizes this guide gives (gate L 6 um, MiM 2 um).

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 1.08 V (MHz)
     - f at 1.2 V (MHz)
     - duty (%)
     - sensitivity at 1.08 V (%/V)
     - supply at 1.2 V (uA)
     - start (ns)
   * - tt
     - 7.897
     - 7.872
     - 51.56
     - 2.5
     - 16.53
     - 28.4
   * - ss
     - 7.026
     - 7.022
     - 51.75
     - 8.5
     - 16.25
     - 33.3
   * - ff
     - 8.935
     - 8.897
     - 51.46
     - 0.7
     - 16.69
     - 24.9
   * - ``slow_rc``
     - 6.674
     - 6.744
     - 51.87
     - 16.7
     - 14.92
     - 38.1
   * - ``fast_rc``
     - 9.259
     - 9.157
     - 51.30
     - 5.7
     - 19.58
     - 22.3

Every frequency row is now met, tt at 1.2 V with 1.2 % over its floor, and the sensitivity at ``slow_rc`` misses 15 %/V with 16.7 %/V. Less gate capacitance leaves less of the ramp's supply compensation (Design notes), so the two rows trade against each other through this one size. Three recorded attempts bound it: the gate at L 7.2 um with 4.36 um MiM (5.99 MHz at tt, 1.08 V), at L 7.2 um with 2 um MiM (7.136 MHz at tt, 1.2 V and 14.9 %/V at ``slow_rc``), and at L 6 um (7.872 MHz and 16.7 %/V). The relaxation oscillator stays under its pending row. ``signoff run -j 6 signoff/relax.toml`` on these sizes then ran every row on the extracted cell, in 17 min 6 s on six cores (1,025 s for the spec check). It met every row but two: the sensitivity, 16.65 %/V at ``slow_rc``, and the spread, 0.01531 over 40 samples at tt against 0.015. On two cores that run would take about 50 minutes, more than CI has left after the DAC and the ring, so CI has no stage for it yet. A faster comparator, which the mirror-load study above does not give, is what the block needs next.

One ``relax`` run on the extracted cell took 85 s on one core at tt and 1.08 V (``signoff sim signoff/relax.toml relax --corner tt --samples 0 -j 1``, 174 s for its two runs at 1.08 and 1.2 V), and 83 to 113 s in the run above, against about 16 s for the schematic. The 40 samples of the spread row would take about 15 minutes on four cores. The spread was not run on the extracted cell.

Benches
-------

``benches/relax_powerup.sp`` ramps the supply from 0 to 1.08 V in 100 ns with ``EN`` held low, and ``benches/powerup.py`` gives the highest ``CLK`` over the final supply, its rising crossings of half that supply and the last moment it stood above 10 % of it. On the schematic of commit cacc760 (``signoff sim benches/relax_design.toml relax_powerup --schematic --corner tt,ss,ff,slow_rc,fast_rc,ss_cold,ff_hot --samples 0``) ``CLK`` rises to the full supply once at every corner and stays above 10 % until 152, 153 and 155 ns at tt, ss and ff, 205 and 118 ns at ``slow_rc`` and ``fast_rc``, and 202 and 119 ns at the crossings. The comparators' outputs lie low until their bias has come up, which sets ``QB`` high although ``EN`` holds ``Q``. This is finding O10 of the design review, and it is open. The clock bench starts from the operating point, where ``EN`` low holds ``CLK`` low, so its rows do not see it.

``benches/relax.sp`` and ``benches/relax_supply.sp`` have the form of the ring's benches: ``EN`` low for 200 ns, high until 3,320 ns for the latest start and thirteen periods at 6.144 MHz, and low for 400 ns, and for the supply bench three transients at the supply and 50 mV either side. ``benches/relax.py`` and ``benches/relax_supply.py`` take the figures from the shared arithmetic of ``benches/clock.py``. A run fails on the ring's conditions and also when ``CLK`` reaches 10 % of ``VDD`` anywhere in the first ``EN``-low interval, toggling or not (finding R30), which ``hold_low`` in ``benches/clock.py`` checks. That function is new, and the ring's scripts do not ask for it. ``benches/relax_design.toml`` holds the five corners of the specification and the two crossings, with the start-level bench as ``relax_start``.

The tests in ``tests/test_relax_bench.py`` hold the frequency, duty and supply current against a second calculation on synthetic tables, the sensitivity from 8.0 and 8.2 MHz in both orders, duties of 44.9 and 55.1 % as printed, a ``CLK`` that rises at the ``EN`` edge from 60 % of ``VDD``, which fails, levels just inside and just past 10 % before the start, the higher of two bumps in either order, and missing and garbled tables. ``tests/test_relax_study.py`` holds the study script's spread and device groups.
