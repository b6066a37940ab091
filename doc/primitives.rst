Layout primitives and the array cells
=====================================

Every ELKAR block is drawn from a few templates and four primitives, all on laygo2. The DAC's sub-cells ``dac_array``, ``dac_bias``, ``dac_vcas`` and ``dac_cascsw`` use each of them and are signed off on their own, so a fault in a primitive shows up in a small cell before ``dac8`` places it.

Templates
---------

``nmos_lvt`` and ``pmos_lvt`` draw one diffusion row of LVT fingers with their straps on met1 tracks. Both refuse a length below 0.35 um or above 20 um and a finger width below 0.42 um. A longer channel is drawn as a series ``stack`` on the same diffusion. A finger with one net on both sides, as a MOS capacitor or a dummy switch, is refused unless ``tied_fingers`` is set.

By default the contact columns alternate between ``S`` and ``D`` and every gate is ``G``. You can name the net of every contact column (``nets``) and of every finger (``gates``), which is how a mirror puts two drains on one diffusion and a switch pair two gates. The ``source`` net runs down to the strap below the diffusion. Every other column net gets a strap above it, the first reached on met1 and the others through a met2 jumper, and the gate straps come last. A gate net may not share a name with a column net, so a diode is closed by the generator with a wire. Dummy fingers at the row ends are tied to the outer column.

``pmos_lvt`` adds psdm over the row and an n-well 0.18 um around the diffusion (difftap.8), and raises its poly contacts so that they stay 0.235 um from the p+ diffusion (licon.9 with psd.5a). ``ptap`` and ``ntap`` are contacted tap strips with a met1 rail, ``ntap`` inside its own n-well. Every template keeps its diffusion and taps at least 0.135 um inside its outline, half of difftap.3, and its implants reach the outline, so that templates abut cleanly.

MiM capacitor
-------------

``mim_cap`` draws one ``sky130_fd_pr__cap_mim_m3_1``. The capm rectangle sits on a met3 bottom plate that encloses it by 0.14 um and reaches 0.47 um past it on the left, where a 0.33 um met3 strip holds the ``BOT`` pin and can land a via2 at 0.205 um from the capm. An array of via3 cuts at their minimum size and pitch fills the capm at its 0.14 um enclosure, and a met4 top plate covers the cuts by 0.065 um and stays inside the capm, so that it adds little met4 over bare met3. The capm size is the ``w`` and ``l`` that Magic extracts, ``w`` along x.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Meaning
   * - ``width_um``
     - um
     - 2 to 20, on the 0.005 um grid
     - capm width along x, the device's ``w``
   * - ``length_um``
     - um
     - 2 to 20, on the 0.005 um grid
     - capm length along y, the device's ``l``

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - ``TOP``
     - met4
     - top plate, the device's first terminal
   * - ``BOT``
     - met3
     - bottom plate, on the strip left of the capm

The floor of 2 um is the smallest size of the kit's Magic device generator for this capacitor, which is above capm.1 (1 um). The ceiling of 20 um is the value of capm.6 as the kit's older KLayout deck states it, below the generator's 30 um, and with the floor it also keeps the aspect ratio within 20. The template refuses a size outside that range, off the grid, missing or not a number with a ``ValueError``.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Held by
   * - capm.1, width
     - 1.0
     - the 2 um floor
   * - capm.2a, capm to capm
     - 0.84
     - one capm per instance, for the placing cell
   * - capm.2b, bottom plate to bottom plate
     - 1.2
     - for the placing cell
   * - capm.3, met3 enclosure of capm
     - 0.14
     - the bottom plate
   * - capm.4, capm enclosure of via3
     - 0.14
     - the via3 array
   * - capm.5, capm to via3
     - 0.14
     - no other via3 in the template
   * - capm.8, capm to via2
     - 0.14
     - the ``BOT`` strip, 0.205 um for a centred via2
   * - capm.11, capm to other met3
     - 0.5 in the KLayout deck, 1.34 in Magic
     - for the placing cell
   * - via3.1, via3.2, m4.3
     - 0.2, 0.2, 0.065
     - the cut array and the top plate

The capm.* values come from the kit's KLayout mask-rule deck (its capm section) and agree with Magic's technology file (its MiM cap section), which checks capm.4 and capm.5 from the cut grown by via3.4 and capm.11 against unrelated met3 at 1.34 um. The kit holds no design-rule manual here. Every value is named after its rule in ``elkar/tech/sky130/rules.py``.

``elkar.sizing.passives.mim_cap_capacitance_f(params)`` gives the nominal capacitance of an instance in F as ``ca (w + dw) (l + dw)``, with ``ca`` (``sw_cap_mim_ca``, 2.0 fF/um2) and ``dw`` (``sw_cap_mim_dw``, 0.15 um) read at run time from the nominal parameters of the kit's combined continuous models. The model has no perimeter term. The reader checks that the subcircuit still has this area-only form and a single capacitor, and fails with a ``KitError`` that names the file when the form, the parameter or the file is not what it knows.

The demonstration cell ``mim_cap_demo`` is one 5 um by 5 um capacitor with its ports ``TOP`` and ``BOT`` on the template's pins. Its extent is 5.61 um by 5.28 um from the origin.

Poly resistor
-------------

``poly_res`` draws straight ``sky130_fd_pr__res_xhigh_po_0p35`` segments, 0.35 um wide, upright and 0.48 um apart (poly.9). Each segment is poly with the poly.res marker over its body and a head of 2.08 um at each end, which holds one 0.19 um by 2.0 um contact (licon.1b, licon.1c) from the marker's edge under li1. The segments of a string are joined by li1 across their heads at alternating ends, top then bottom, so the poly never bends. One rectangle each of npc, psdm and urpm covers every segment, by 0.095 um, 0.11 um and 0.2 um, and urpm is widened to 1.27 um where it would be narrower.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Meaning
   * - ``length_um``
     - um
     - 0.51 and more, on the 0.005 um grid
     - body length of each segment, the marker's length and the device's ``l``
   * - ``segments``
     -
     - 1 and more
     - segments in series in each string
   * - ``parallel``
     -
     - 1 and more, default 1
     - strings side by side, joined at both ends

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - ``A``
     - met1
     - the bottom head of the first segment, or with several strings the met1 rail below them
   * - ``B``
     - met1
     - the free head of the last segment, or the met1 rail above the strings, or with an even number of segments the last string's pad, which a met2 rail joins to the others

Magic extracts each segment as one ``sky130_fd_pr__res_xhigh_po_0p35`` with ``l`` equal to the marker's length and no ``w``, because its resistor body starts 0.08 um inside each end of the marker and it adds the 0.16 um back. Its third terminal is the substrate under the resistor, so a cell that places the template taps the substrate and names that net in its schematic. The floor of 0.51 um comes from Magic's width rule on that shortened body (0.35 um), which a body of the kit generator's 0.50 um fails. A bad length or a count that is not a whole number of at least 1 is refused with a ``ValueError``.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Held by
   * - poly.3, resistor width
     - 0.33
     - the 0.35 um device width
   * - poly.9, resistor to poly, diff or tap
     - 0.48
     - the segment gap, and the ring of ``poly_res_demo``
   * - urpm.1a, urpm width
     - 1.27
     - the urpm rectangle
   * - urpm.2, urpm spacing
     - 0.84
     - for the placing cell
   * - rpm.3, rpm.4, rpm.5, urpm, psdm and npc enclosure
     - 0.2, 0.11, 0.095
     - the implant rectangles
   * - rpm.6, rpm.7, urpm to nsdm and to other poly
     - 0.2, 0.2
     - for the placing cell
   * - licon.1b, licon.1c, resistor contact
     - 0.19 by 2.0
     - one contact per head
   * - licon.2b, resistor contacts
     - 0.35
     - 0.64 um between neighbouring heads
   * - Magic's head extension (licon.1c with li.5)
     - 2.16
     - the 2.08 um head and the 0.08 um that Magic counts inside the marker
   * - Magic's resistor contact li1 width
     - 0.35
     - li1 over the whole head

The values come from the kit's KLayout decks and Magic's technology file. Both decks state urpm.1a and urpm.2 with the values of rpm.1a and rpm.2, and the older deck states poly.3 and poly.9 for urpm resistors too. rpm.3 to rpm.7 are stated for rpm resistors, and the template holds them for urpm as well, which are the margins that Magic draws around an xhigh_po of its own (its cifoutput of URPM, PSDM and NPC). The head, li1 and width rules are Magic's (its poly resistor and contact sections).

``elkar.sizing.passives.poly_res_resistance_ohm(params)`` gives the nominal zero-bias resistance of an instance in ohm, segments times the segment resistance over the strings. A segment is its body, ``rs (l - 0.0592) / (weff - 0.0672 (0.69 - w))``, and two heads of ``188.2 / (weff - 0.0672 (0.69 - w) + 1.41)``, with ``weff = w - 0.056 + 2 sw_polycd``. The sheet resistance ``sw_sky130_fd_pr__res_xhigh_po_rs`` (2000 ohm), the head factor ``sw_poly_head_res`` (1), ``sw_polycd`` (0 at tt), every coefficient of the two expressions and the width of the fixed-width device are read at run time from the kit's combined continuous models, and the reader refuses a subcircuit whose heads, body or effective size have another form. The value leaves out the wiring and the voltage coefficients.

The demonstration cell ``poly_res_demo`` is four 10 um segments in series between ``A`` and ``B``, in a p+ guard ring on ``VSS`` that keeps poly.9 from the resistor and psd.2 from its p+ implant. Its extent is 5.16 um by 16.48 um from (-0.96, -0.96).

Demonstration runs
------------------

Both cells were built with ``make build`` and passed ``make rules`` and ``signoff run signoff/ring.toml --only drc,lvs,pex -v`` on commit 6add56c. The ring rule finds no MOS device in either cell, so it checks nothing there, and the NPC rule reads the eight resistor contacts of ``poly_res_demo`` as poly contacts with 0.175 um of NPC around them.

.. list-table::
   :header-rows: 1

   * - Cell
     - drc
     - lvs
     - Area from LVS (um2)
     - Wiring capacitance (fF)
   * - ``mim_cap_demo``
     - no violation
     - 1 device and 2 ports match
     - 29.621
     - 4.251
   * - ``poly_res_demo``
     - no violation
     - 4 devices and 3 ports match
     - 85.037
     - 2.914

The extracted netlists were simulated with the kit models that sign-off supplies, with ``signoff sim`` at tt, 27 C, an AC run at 1 MHz for the capacitor and a DC run at 1 mV for the resistor.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal function
     - Extracted netlist
   * - ``mim_cap_demo``, capacitance between the plates (fF)
     - 53.045
     - 55.369
   * - ``mim_cap_demo``, capacitance at ``TOP`` with ``BOT`` and the substrate grounded (fF)
     -
     - 56.037
   * - ``poly_res_demo``, resistance from ``A`` to ``B`` (kohm)
     - 294.186
     - 294.186

The extracted capacitor is the kit device of 5 um by 5 um, 53.045 fF, and Magic adds 2.324 fF of met4 over met3 between the plates, which it counts over the capm as well, 0.667 fF from ``TOP`` to the substrate and 1.259 fF from ``BOT``. The resistor's wiring has no resistance in a ``c`` extraction, so the extracted resistance is the model's own. At ss the same runs give 63.672 fF and 338.219 kohm, and at ff 47.809 fF and 250.060 kohm.

In ngspice the body of the kit's xhigh_po model does not follow its temperature coefficients. A 10 um segment on the kit's typical library gave 73,546.6 ohm at 25 C, 73,546.4 ohm at 27 C and 73,530.4 ohm at 85 C, where the model's own coefficient of -0.247 %/K would take the body 14 % lower at 85 C. Only the heads change. The body's value depends on the voltage across it, which most likely makes ngspice treat it as a behavioural resistor without its model's temperature terms. A ring whose frequency rests on this resistor is therefore simulated without the resistor's temperature drift.

Primitives
----------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Primitive
     - What it places
   * - ``current_mirror``
     - Reference (A) and output (B, C, ...) units of two fingers around one drain column, in a pattern mirrored about the row's centre, with dummy fingers at both ends. A 2:2 mirror is ``ABBA``, 1:2 is ``BAB``, and four single outputs around one reference give ``DBACE``. An explicit pattern replaces the mirrored one, and ``local_straps`` strap the named drains only over their own units. The pattern is printed.
   * - ``switch_pair``
     - Two switches on one diffusion sharing the source column between them, with dummy fingers. With one finger per switch the row reads dummy, ``OUTP``, ``COM``, ``OUTN``, dummy.
   * - ``unit_array``
     - A unit cell in a common-centroid map of E elements by S segments, a full ring of dummy units of the same cell with every terminal on the source rail, the series chain of each element and the gate and source rails.
   * - ``guard_ring``
     - A closed tap ring around a box, p+ or n+ in an n-well, drawn as four overlapping strips, with contacts over the corners and along every side at 0.345 um or a little more, li1 and a met1 rail. Bars across the box at given heights close it into several rings.

``unit_array`` puts segment k of every element in column k, so each element has one segment in every column and its centroid lies on the array's centre in x. The rows are chosen so that they also average to the centre. For an odd count of elements and three segments, the rows of element e are e, (e + 4) mod 9 and 12 minus those two, and further columns come in mirrored pairs. The chain of each element runs from segment 1 (source on ``VSS``) to the last segment, whose drain is the element's port. Each chain node takes its own met2 track in the two columns it joins and its own met3 track between them, so no two nets share a track. The gate rail is one met2 track per column joined by a met3 bus over the bottom dummy row, and the source rail is one met2 track per column, tied to every tap strip, every dummy terminal and the guard ring.

A local strap runs from 0.16 um before its first drain column's centre to 0.16 um past its last, enough for a via1 landing (via.5a) and the met1 area of m1.6. It keeps a switching drain from running beside the row-long straps of the reference, the gate and the other outputs, which in ``ring_osc`` cut the wiring on each starved drain from 16 to 20 fF to 3 to 6 fF.

``guard_ring`` sits 0.135 um outside the box it is given, which puts its tap exactly at difftap.3 (0.27 um) from a template diffusion or tap that lies at the 0.135 um edge margin. Where a template's diffusion lies deeper inside its outline, the ring is farther from it than the rule.

The array cell
--------------

``dac_array`` holds the 27 source segments of the eight units and the reference (9 elements by 3 segments) in 3 columns by 9 rows, with 28 dummy segments around them, 5 x 11 positions in all, inside a p+ guard ring. Its ports are the top node of each element's chain (``TOP1`` to ``TOP8``, ``TOPREF``), the gate rail ``VBN`` and ``VSS``, all on met2 below the ring except ``VSS``, which is the ring's met1 rail.

``python layout/dac_array.py`` prints the map, top row first, with each element's centroid offset and the endpoint INL of elements 1 to 8 under a linear current gradient of 1 % from the first to the last active position. The same script prints a plain row-by-row fill of the same grid for comparison. Both tables below are that script's output in ``make`` in a clone of commit 49fa6d6.

.. code-block:: text

   common-centroid map          row-by-row map
   D D D D D                    D D D D D
   D R 5 1 D                    D R R R D
   D 8 4 6 D                    D 8 8 8 D
   D 7 3 2 D                    D 7 7 7 D
   D 6 2 7 D                    D 6 6 6 D
   D 5 1 3 D                    D 5 5 5 D
   D 4 R 8 D                    D 4 4 4 D
   D 3 8 4 D                    D 3 3 3 D
   D 2 7 R D                    D 2 2 2 D
   D 1 6 5 D                    D 1 1 1 D
   D D D D D                    D D D D D

.. list-table::
   :header-rows: 1

   * - Figure
     - Common-centroid map
     - Row-by-row map
   * - centroid offset in x, every element (pitches)
     - 0
     - 0
   * - centroid offset in y (pitches)
     - 0 for every element
     - -4 (element 1) to +4 (reference), one pitch per element
   * - endpoint INL, 1 % gradient along x (LSB)
     - 0
     - 0
   * - endpoint INL, 1 % gradient along y (LSB)
     - 0
     - 0.0100

A gradient of 1 % across the row-by-row array already spends half of the 0.02 LSB INL limit. The common-centroid map cancels any linear gradient, and what is left for the static bench is random mismatch and curvature.

The bias cells
--------------

``dac_bias`` holds the copy of the reference current and the PMOS mirror of the ``VCAS`` branch. The copy is a stack of three LVT NMOS of W 4 um and L 6.5 um on one diffusion, the W/L of the 8 um by 3 x 13 um source stack at a quarter of its gate area, inside a p+ ring. Its drain feeds a ``current_mirror`` of LVT PMOS, 1 um by 2 um fingers in the pattern ``ABBA`` (W 4 um a side), inside an n-well ring tied to ``VDD``. ``dac_vcas`` is the 1 um by 7.5 um diode that turns the mirrored current into ``VCAS``, in a p+ ring of its own so that ``dac8`` can place it at the far end of the cascode-gate rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Extent (um)
     - Area from LVS (um2)
   * - ``dac_array``
     - 72.64 x 121.815
     - 8,848.6
   * - ``dac_bias``
     - 24.91 x 14.995
     - 373.53
   * - ``dac_vcas``
     - 10.08 x 4.74
     - 47.78

The extents are the bounding boxes of the built GDS files, read with the command given in the user guide to the DAC top cell (Area), and the areas are those that LVS reported in ``signoff run signoff/dac.toml``, both in ``make`` in a clone of commit 49fa6d6, except for ``dac_vcas``, whose figures are from ``make build`` and ``signoff run signoff/dac.toml --only drc,lvs,pex`` on commit 0698088.

The ELKAR ring rule
-------------------

Extraction cannot see a missing guard ring or a missing dummy, so ``make rules`` runs ``elkar/rules.py`` on every GDS under ``build/gds``. CI runs it after ``make build``.

The rule flattens the top cell and extracts its MOS devices with KLayout. It groups the gates by polarity, W and L, and then gathers them into units in three passes, each on the gates that the passes before it left unplaced:

1. gates that share one merged diffusion, so that the fingers of a unit and the devices of a series stack count as one unit,
2. single gates,
3. fingers on separate diffusions, joined by the finest step of their row (or, failing that, of their column).

An array is a set of equal units whose positions lie on a regular grid of at least 3 x 3, so vias and one-row cells such as the switch row never count. Along each axis every step must be a whole number of pitches, to within one 5 nm grid step per pitch so that a pitch off the grid still reads as one, except for at most one wider channel (a routing channel between two groups of columns or rows). An axis whose steps repeat a pattern of two to four steps at least twice over, as the rows of mirrored cells do, is read as a grid too, with every distinct place one position. Neighbouring units are linked across such a channel only if it is narrower than two of the neighbouring steps and no tap lies on the line between them, so a guard ring between two arrays keeps them apart. A dummy is a unit whose gates, sources and drains are all on the net of the ring's tap, through any of the wiring layers from licon up to met5.

For each array the rule requires a closed rectangular tap ring around its diffusion, p+ for NMOS and n+ in an n-well for PMOS, with tap contacts no more than 0.51 um apart (1.5 contact pitches) along every side, and a dummy on every perimeter position. It prints what it found for each array and a ``FAIL`` line naming the cell and what is missing. Where nine or more equal gates are left in no array, it prints a note with their count and extent, so that a grid the rule cannot read never passes in silence. A missing, garbled or empty GDS, or one with more than one top cell, is an error.

On ``dac_array`` and ``dac8`` the rule finds one array of 5 x 11 ``nfet`` W 8 L 13 um gates on a 14.26 by 10.88 um pitch, 27 active and 28 dummies, in a p+ ring with 1,112 contacts and a largest gap of 0.35 um (``make rules`` on commit f665041). The other cells hold no array. In ``dac8`` and ``dac_bias`` the rule notes the gates that lie in one row (the 36 switch fingers, the 9 cascodes and the 10 fingers of the PMOS mirror) and the 16 NMOS and 16 PMOS gates of the drivers, which fill no grid.

The NPC rule
------------

The sign-off DRC passes a poly contact whose NPC enclosure is short of licon.15 (0.100 um), because the kit's KLayout mask-rule deck checks this enclosure only inside areaid:core (its licon.6), and Magic draws its own NPC from the contacts. ``make rules`` therefore runs ``elkar/npc_rule.py`` after the ring rule on every GDS under ``build/gds``. It flattens the top cell, takes every licon1 shape that overlaps poly as a poly contact, and requires merged NPC to enclose it by at least 0.100 um on every side, measured as a Euclidean distance. A contact partly or wholly outside NPC fails. For each file the check prints the number of poly contacts, the smallest enclosure and a ``FAIL`` line for each violation. A file that cannot be read is an error, and so is a set of files without a single poly contact, because that most likely means the layers were read wrong.

On the built cells (``make rules`` on commit f665041) the smallest enclosure is 0.100 um everywhere, the generators' own minimum, over 2,422 poly contacts in ``dac8``. The ``npc_shrink`` fault draws it at 0.090 um, which ``drc`` and ``lvs`` pass and this rule fails.

Known misses
~~~~~~~~~~~~

Each case below is kept in ``tests/test_rules.py`` as an expected failure and has its row in the design review. Every ELKAR array has one pitch in each direction, single-gate units and dummies equal to its active units today, so none of them touches a drawn cell.

.. list-table::
   :header-rows: 1

   * - No.
     - Case
     - Outcome
   * - P5
     - a channel of two pitches or more between two groups of columns, each of fewer than three columns
     - no array, a note, pass
   * - P6
     - alternate rows offset by half a pitch (a brick pattern)
     - no array, a note, pass
   * - P7
     - dummy rows and columns placed closer to the array than its own pitch
     - no array, a note, pass
   * - P8
     - perimeter dummies of another W or L than the active units (a probe saw the same with dummies of fewer fingers, which is not kept as a test)
     - the active units are read as an array of their own, whose perimeter fails
   * - P9
     - dummy units that are series stacks, whose middle node floats (a probe saw the same with a dummy whose diffusion end is left uncontacted, which is not kept as a test)
     - the floating node is not on the ring net, so each such dummy reads as active
   * - P10
     - a tap row across the array joined to the ring, which gives the ring two holes
     - no closed ring is found

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Caught by
   * - ``guard_ring_spacing``
     - the ring primitive sits one 5 nm step inside difftap.3
     - ``drc:dac_array`` (difftap.3)
   * - ``guard_ring_deleted``
     - ``dac_array`` is drawn without its ring
     - ``make rules``: no closed guard ring
   * - ``dummy_ring_deleted``
     - ``unit_array`` leaves out the dummy ring and the schematic drops the dummies, so LVS still matches
     - ``make rules``: perimeter positions hold active devices
   * - ``npc_shrink``
     - the MOS template draws the NPC over its poly contacts 10 nm short of licon.15, and ``dac_drv`` and ``dac8`` are rebuilt with it
     - ``make rules``: the NPC rule, under 0.100 um

Corner crossings
----------------

The unit bench was run outside CI at the crossings that the corner ranges allow, with ``signoff sim benches/design.toml unit --corner ss_cold,ff_hot --samples 40`` on commit 0698088, plus the same without mismatch for the nominal figures. Both crossings are at 1.08 V. The first run, with the old cascode gate diode of W 2 um by L 14.5 um, was on commit 295e140 and gave a sigma of 0.0036 at ss, -40 C.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - ss, -40 C, R and C low
     - ff, 85 C, R and C high
   * - unit current at 0.6 V (uA)
     - 1.9 to 2.1
     - 1.9999
     - 1.9999
   * - current change, 0.4 V to 0.8 V (%)
     - at most 1
     - 0.036 (worst sample 0.060)
     - 0.144 (worst sample 0.177)
   * - unit sigma(dI/I), 40 samples
     - at most 0.004
     - 0.0030
     - 0.0022
   * - ``VCAS`` (V)
     -
     - 0.805
     - 0.764

Every row holds at both crossings, so no corner was added. The sigma comes from 40 samples of two units, whose own estimate spreads by about 11 %. Under mismatch ``VCAS`` spreads with a sigma of 7 to 8 mV, from the copy and mirror of the bias branch more than from the diode, because with the old diode the same bench gave 7.1 mV at tt (in a clone of commit 33e3c92). The static bench of ``dac8`` at the same crossing is in the user guide to the DAC top cell (Corner crossings).
