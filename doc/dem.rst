Dynamic element matching
========================

``dwa_selector`` (``rtl/dwa_selector.v``) chooses which of the eight DAC elements carry each thermometer count of the modulator. It uses data weighted averaging: each clock it switches on as many elements as the count asks for, starting at the element after the last one it used and wrapping from element 8 to element 1, so every element is used equally often over time. The elements are numbered 1 to 8 here, as in the rest of this guide and in the reference paper. Element k is ``sel[k-1]``, the element that input ``D<k-1>`` of ``dac8`` switches.

The method and the three others it is compared with come from "Comparison of Dynamic Element Matching Methods in the Delta-Sigma Modulators", section III. ``elkar/dem/`` models all four, and the DWA model is the reference the selector is checked against.

Selector
--------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ``clk``
     - input
     - 1
     - modulator clock, rising edge
   * - ``reset``
     - input
     - 1
     - synchronous, active high: the pointer goes to element 1 and the selects clear
   * - ``count``
     - input
     - 4
     - number of elements to switch on, 0 to 8
   * - ``sel``
     - output
     - 8
     - element selects, registered; ``sel[k-1]`` high switches on element k

The selects are registered, so the count present at a rising edge shows on ``sel`` just after that edge. The pointer holds the element where the next selection starts, and after reset the first selection starts at element 1.

.. list-table::
   :header-rows: 1

   * - Count
     - Selects
     - Pointer
   * - 0
     - none
     - stays
   * - 1 to 7
     - that many elements from the pointer on, wrapping past element 8
     - moves past the last element used
   * - 8
     - all eight
     - stays, since it has gone once round
   * - 9 to 15
     - all eight, as for 8
     - stays

A count above 8 cannot come from the quantizer, but if one arrives the selector clamps it to 8 rather than letting it wrap the pointer.

Checking the selector
---------------------

``make rtl`` synthesises the selector, simulates it with Icarus Verilog and compares every cycle with the DWA model. ``make test`` runs it before the unit tests. Everything it writes goes to ``build/rtl/``, and it takes about 0.5 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
   * - Synthesis
     - ``yosys`` with ``read_verilog``, ``synth -top dwa_selector``, ``check -assert``, a selection that must hold no latch cell, and ``stat``
   * - Compilation
     - ``iverilog -g2005 -Wall`` of the selector and ``rtl/dwa_selector_tb.v``
   * - Count sequences
     - ``python -m elkar.dem.sequences build/rtl``
   * - Simulation, once per sequence
     - ``vvp -n build/rtl/dwa_selector_tb.vvp +counts=FILE +selections=FILE``
   * - Comparison, once per sequence
     - ``python -m elkar.dem.compare COUNTS SELECTIONS``, with ``--clamp`` for the over-range sequence

The synthesis fails on a multiple driver or a latch. With Yosys 0.69 the selector comes to 69 generic cells, 11 of them flip-flops with synchronous reset.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Cycles
     - Counts
     - Reference
   * - ``paper``
     - 8
     - 1 3 2 5 3 1 4 2, the inputs of Table 3
     - DWA model
   * - ``random``
     - 10,000
     - 0 to 8, fixed seed, with 1,166 zeros and 1,056 eights
     - DWA model
   * - ``overrange``
     - 500
     - 0 to 15, fixed seed, 211 of them above 8
     - DWA model on the counts clamped to 8

The testbench holds reset for two clocks, checks that the selects read 0, and then drives one count a clock. It writes one line per cycle: ``sel[7:0]`` as eight characters, element 8 first and element 1 last. The comparison counts cycles from 1, the first count after reset, and stops at the first cycle that disagrees, naming it. It also fails on a missing line, an extra line, a line that holds ``x`` or ``z`` and a line that is not eight bits. For example, with the fault ``tests/faults/dwa_reuse.patch`` applied, which starts each selection at the last element used, ``make rtl`` stops with::

   compare: FAIL build/rtl/paper_selections.txt: cycle 2: count 3: the RTL selects elements 1 2 3 (00000111) where the DWA reference selects elements 2 3 4 (00001110)

Models
------

Each model takes a sequence of counts and returns, for every clock, the sorted list of the elements it selects as Python indices 0 to 7, where index i is element i + 1. Each refuses a count below 0 or above 8 with ``CountError``, naming the cycle.

.. list-table::
   :header-rows: 1

   * - Function
     - Section
     - Selection
   * - ``der(counts, seed)``
     - 3.1
     - the count's elements drawn at random from all eight, by a generator with the given seed
   * - ``cla(counts)``
     - 3.2
     - the elements at positions 0 to count - 1 of the swap network of Figure 4; the element of index e sits at position e XOR the bit-reversed clock number
   * - ``ila_rotation(counts)``
     - 3.3
     - a start for each count value, moved on by one element each time that value occurs
   * - ``ila_addition(counts)``
     - 3.3
     - a start for each count value, moved on past the elements that value just used
   * - ``dwa(counts)``
     - 3.4
     - one start for all values, moved on past the elements just used

The text of section 3.2 says that input 001 gives out1 and 011 gives out1 + out2 + out3, but Table 1 selects from position 0 on (input 1 gives the element at position 0). ``cla`` follows the table.

The paper's tables
------------------

``tests/fixtures/dem_table1_cla.csv``, ``dem_table2_ila.csv`` and ``dem_table3_dwa.csv`` hold Tables 1, 2 and 3 as they read in the paper's text. You regenerate them with ``python -m elkar.dem.paper_tables PAPER_TEXT``. Tables 2 and 3 number the elements 1 to 8, as this guide does, so element k of the paper is index k - 1 of the models. Table 2 is captioned as the ILA table but is printed inside section 3.4, whose text refers to Table 2 where it means the DWA table, Table 3.

``tests/test_dem.py`` recomputes each row with the models, comparing the selected elements as sets.

.. list-table::
   :header-rows: 1

   * - Table
     - Rows recomputed
     - Result
   * - 1, CLA
     - element no. (Table 1 counts 0 to 7), position of In0, selected elements
     - all agree
   * - 1, CLA
     - the three switching-frequency rows
     - not compared, see below
   * - 2, ILA by rotation
     - samples 1 to 10
     - all agree
   * - 2, ILA by addition
     - samples 1 to 10
     - all agree
   * - 3, DWA
     - samples 1 to 8
     - all agree

No row disagrees, so no table test is marked as an expected failure.

The switching-frequency rows of Table 1 (f/4, f/2 and f) lost their alignment in the text conversion. As read, the f row has seven marks for eight sequences, the f/2 row three and the f/4 row two, and the empty cells that placed them are gone, so you cannot tell which sequence, or which change between sequences, a mark belongs to. The fixture keeps the marks where they fell, and no test claims agreement with them. The rows of element positions, which follow from the same swap network, do agree.
