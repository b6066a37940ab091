Hand-over views of dac8
=======================

Three views let you place and simulate ``dac8`` without its generators. They live in ``views/``, and each is rebuilt or checked on every CI run. The datasheet, ``doc/datasheet.rst``, gives the pins, levels and sign-off figures.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
     - Checked by
   * - xschem symbol
     - ``views/dac8.sym``, with the testbench ``views/dac8_tb.sch``
     - drawn directly
     - ``tests/test_symbol.py``, which netlists the testbench with xschem
   * - LEF abstract
     - ``views/dac8.lef``
     - ``python -m elkar.views.lef`` in ``make build``, from ``build/gds/dac8.gds``
     - the sign-off's ``lef`` check, and ``[[rebuilt]]`` against ``build/lef/dac8.lef``
   * - Verilog-A model
     - ``views/dac8.va``
     - written directly, compiled with OpenVAF in ``make build``
     - four command benches of ``signoff/dac.toml`` against the extracted block

Symbol
------

The symbol has the ports of ``cells/dac8.spice`` in the same order: ``VDD`` at the top, ``VSS`` at the bottom, ``IREF`` and ``D0`` to ``D7`` on the left, and ``OUTP`` and ``OUTN`` on the right. ``VDD`` and ``VSS`` are inout, the inputs are in, and the two current outputs are out, because the block drives those nets.

The symbol writes only the instance line, ``x1 VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN dac8``, and no subcircuit. Include ``cells/dac8.spice`` or the extracted netlist in your testbench yourself. Put ``views/`` on ``XSCHEM_LIBRARY_PATH``, or start xschem in that folder, so that it finds the symbol.

``python -m elkar.views.symbol_check`` netlists ``views/dac8_tb.sch`` in batch mode with a HOME and an rcfile of its own, then checks that the pin boxes of the symbol, the nodes of the instance line and the ports of the subcircuit agree position by position, and that each pin has its direction. The check cannot see the drawn text beside a pin, so a symbol whose ``OUTP`` and ``OUTN`` labels alone were swapped would pass it.

LEF abstract
------------

``make build`` writes ``build/lef/dac8.lef`` from the GDS, and the committed copy must equal it. The macro is ``CLASS BLOCK`` with the size of the cell's bounding box, 74.795 by 169.150 um. The shapes keep their GDS coordinates, and ``ORIGIN 1.775 47.750`` puts the lower-left corner of the box at (0, 0).

Each of the 13 ports is a ``PIN`` with the whole piece of metal under its label in the top cell. The supply pins are ``VDD`` (``USE POWER``) and ``VSS`` (``USE GROUND``, the met1 of the outer guard ring), ``IREF`` and ``D0`` to ``D7`` are ``INPUT``, and ``OUTP`` and ``OUTN`` are ``OUTPUT``. Every other shape on li1 and met1 to met3 is an obstruction. The script stops with an error on a missing GDS, a top cell with no labels, a label on no metal, a port with no label and two ports on one piece of metal.

The generators print the same outline as the LEF, because ``write_cell`` prints the bounding box of what it wrote to the GDS.

Verilog-A model
---------------

``views/dac8.va`` models each element as a current sink of its own value, steered to ``OUTP`` while its ``D`` input is above half of ``VDD`` and to ``OUTN`` otherwise. Element k is switched by ``D<k-1>``, as in the rest of this guide. An input change takes effect after the switching delay ``td`` and then moves the element's current with the time constant ``tau``. Each output has the capacitance ``cout`` to ``VSS`` and the conductance ``gout`` of each element steered to it. The reference input behaves as a diode-connected NMOS, and the element currents and the quiescent supply current scale with the current that flows into ``IREF``.

Compile the model and load it in ngspice as follows::

   openvaf views/dac8.va -o build/osdi/dac8.osdi

   .subckt dac8 VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN
   Nmodel VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN dac8_model
   .ends dac8
   .model dac8_model dac8
   .control
   pre_osdi build/osdi/dac8.osdi
   ...

Set a parameter on the ``.model`` line, for example ``i3=2.01e-6`` for a mismatched element.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning and source
   * - ``i1`` to ``i8``
     - 2.000773, 2.000903, 2.000247, 1.999624, 1.999075, 1.998800, 1.999406, 2.000093 uA
     - element currents at a 0.6 V output and 2 uA reference, from the static levels of the extracted block
   * - ``gout``
     - 3.742 nS
     - conductance of one element, the chord of the compliance sweep from 0.4 V to 0.8 V
   * - ``vout_nominal``
     - 0.6 V
     - output voltage at which ``i1`` to ``i8`` hold
   * - ``td``
     - 0.6 ns
     - delay from the input crossing half of ``VDD``
   * - ``tau``
     - 2.5 ns
     - time constant of an element's current
   * - ``cout``
     - 54 fF
     - capacitance of each output, from the 5.27 ns tail of the releasing output into 1 pF and 5 kohm
   * - ``ileak``
     - 14.5 pA
     - current into an output whose elements are all steered away, from the code-0 level
   * - ``isupply``
     - 3.72 uA
     - current from ``VDD`` at a steady code and 2 uA reference, at 1.2 V
   * - ``cedge``
     - 23.5 fF
     - charge from ``VDD`` per input edge, divided by ``VDD``
   * - ``iref_nominal``, ``vref_nominal``, ``vth_ref``
     - 2 uA, 0.710 V, 0.412 V
     - the ``IREF`` voltage at 2 uA and at 1 uA, fitted to a square law
   * - ``vswitch``, ``vknee``
     - 10 mV, 10 mV
     - widths of the input threshold and of the reference knee, which keep the model smooth for the solver

The defaults come from the extracted block at tt, 1.08 V, and from 1.2 V for the supply parameters, run on the layout of commit 6f9259f, which ``make build`` still draws. ``td`` and ``tau`` were chosen from a sweep of the model's settling bench so that the code step from 0 to 8 settles in the time of the extracted block's taking output, 31.8 ns. ``isupply`` is the extracted block's ``VDD`` current at code 4 less the reference, and ``cedge`` makes up the rest of the supply bench's average.

Comparison with the extracted block
-----------------------------------

Four command benches of ``signoff/dac.toml`` run the static, compliance, settling and supply decks of ``benches/`` twice through ``python -m elkar.views.veriloga``, once on the extracted ``dac8`` and once with the compiled model in its place. The static comparison reads the nine levels of each output from the deck's file, and the others read both runs with the bench's own post script. Each prints the largest departure of the model over its tolerance, and its row must be at most 1. The tolerances lie in ``elkar/views/veriloga.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Model
     - Tolerance
     - Ratio
   * - static levels, 9 on ``OUTP`` and 9 on ``OUTN`` (worst shown, ``OUTN`` code 6)
     - 3.99951057 uA
     - 3.99950987 uA
     - 20 nA, half the INL limit
     - 0.000035
   * - current change from 0.4 V to 0.8 V, ``OUTP`` / ``OUTN``
     - 0.07486 / 0.07483 %
     - 0.07485 / 0.07485 %
     - 15 %
     - 0.0014
   * - settling of the code step 0 to 8, ``OUTP`` / ``OUTN``
     - 31.79 / 29.31 ns
     - 31.89 / 31.89 ns
     - 15 %
     - 0.588
   * - supply current under DWA selections at 1.2 V
     - 23.119 uA
     - 23.132 uA
     - 5 %
     - 0.011

The figures are from ``signoff run -j 6 signoff/dac.toml`` in a clone of commit 3644b97. The extracted side of each command gave exactly the figures of the sign-off's own static, compliance, settling and supply benches at tt in the same run, which is the second simulation behind these rows. By hand, the settling ratio is (31.8941 - 29.3099) / (0.15 x 29.3099) = 0.588, as printed.

A factor of 2 in any element, in ``gout``, in the settling time or in ``isupply`` lies outside its tolerance. ``tests/faults/veriloga_swapped_outputs.patch`` swaps ``OUTP`` and ``OUTN`` in the model's port list, and the ``veriloga_swapped_outputs`` fault of ``signoff/dac.toml`` must fail the static row with it. ``tests/test_veriloga.py`` runs the patched model on the static bench against the extracted levels of ``tests/cases/veriloga_extracted_static_tt.txt``, where its full scale appears on ``OUTN``. The static post script itself refuses that negative full scale, so the comparison reads the levels from the deck's file, and the row gets a figure to fail on rather than no figure.

Limits of the model
-------------------

- The defaults hold at tt. The model has no process, supply or temperature dependence beyond the reference scaling, so it does not reproduce the slower settling at 1.2 V (35.6 ns at tt) or the spread between corners. Against the extracted block at ss and ff (``signoff sim signoff/dac.toml veriloga_static`` and ``veriloga_settle`` with ``--corner ss,ff`` on commit 19a216d, outside CI) its levels stay within 0.6 nA and the settling ratios are 0.50 (ss) and 0.65 (ff), because the block's own settling of the taking output moves only from 30.2 ns (ff) to 33.5 ns (ss).
- Both outputs settle as the taking output does. The releasing output of the block settles about 2.5 ns sooner, which the model does not show.
- The compliance curve is a straight chord. The block's current bends down near 0.4 V, where the model is 5.5 nA high.
- The switching charge of each pulse (Switching charge, in the user guide to the DAC top cell) and the start-up of about 9.5 us after the reference is applied are not modelled. The model's ``IREF`` node has no capacitance, so its elements start at once.
- The supply charge per edge is taken from the input's rate of change, so a slow input edge draws the same charge as a fast one.
