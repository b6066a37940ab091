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

Converter loop study
--------------------

The study runs the third-order CIFB modulator of section IV of the paper on the element currents of the extracted ``dac8``, so that each DEM scheme is judged on the mismatch the layout really has. ``elkar/dem/loop.py`` holds the loop and ``benches/loop.py`` is the ``loop`` command bench of ``signoff/dac.toml``. For each of the 40 Monte Carlo samples at tt the bench runs the static deck on the extracted netlist with that sample's mismatch, takes element k's current as the step from code k - 1 to code k on ``OUTP``, writes the eight currents to ``element_currents.txt`` in the run folder, reads them back and runs the loop once per scheme. It fails on a failed simulation, a missing level, and a missing, garbled or non-finite current.

Table 4 of the paper lists four values under a, three under b, three under c and one under r. They are used as the input feed-ins b1 to b4 (1.2636, 0, 0, 0), the DAC feedbacks a1 to a3 (1.4881, 1.5857, 1.6966), the inter-stage gains c1 to c3 (0.2201, 0.5325, 0.6753) and the resonator feedback g1 (0.0027). The first two integrators delay, and the third takes the new value of the second, so the resonator's zero lies on the unit circle at sqrt(g1 c2) = 0.0379 rad, 0.772 of the band edge. The noise transfer function computed from these state equations has its poles at 0.760 +/- 0.194j and -0.237 and a gain of 3.34 at half the clock, near the 3 the paper chose for its 2-bit quantizer.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock, oversampling ratio, band
     - 8.192 MHz, 64, 0 to 64 kHz
   * - quantizer
     - levels -3, -1, +1 and +3, which select 1, 3, 5 and 7 of the 8 elements
   * - DAC output fed back
     - (sum of the selected weights - sum of the others) / 2, each weight the element's current over the mean, into all three feedbacks
   * - tone
     - the FFT bin nearest 20 kHz, -6 dBFS, 1.5 levels at the quantizer output
   * - record
     - 2^15 clocks after 1,024 clocks of start-up, Hann window
   * - figures per scheme
     - ``sndr``, ``sfdr`` (the tone over the largest in-band spur), ``h2`` and ``h3`` in dBc, and ``dac_error``, the in-band DAC error over the tone

The spectrum is taken from the quantizer output. The loop makes the analog feedback follow the input in band, so the DAC's error shows in the quantizer output and not in the feedback. "None" always selects the lowest-numbered elements, and "ideal" feeds back the level itself. DER draws with the fixed seed 1.

.. list-table:: SNDR and SFDR in dB over the 40 samples at tt
   :header-rows: 1

   * - Scheme
     - SNDR worst
     - SNDR median
     - SNDR best
     - SFDR worst
     - SFDR median
     - SFDR best
   * - ideal DAC
     - 97.8
     - 97.8
     - 97.8
     - 102.0
     - 102.0
     - 102.0
   * - no DEM
     - 63.6
     - 73.2
     - 89.7
     - 64.9
     - 76.3
     - 94.0
   * - DER
     - 64.8
     - 70.2
     - 76.7
     - 78.3
     - 83.5
     - 90.3
   * - CLA
     - 69.8
     - 76.2
     - 86.2
     - 80.8
     - 88.1
     - 99.6
   * - ILA, rotation
     - 77.9
     - 87.8
     - 96.5
     - 87.0
     - 98.2
     - 105.0
   * - ILA, addition
     - 83.9
     - 91.4
     - 96.7
     - 95.6
     - 102.0
     - 105.5
   * - DWA
     - 96.6
     - 97.8
     - 99.8
     - 100.0
     - 103.1
     - 108.2
loop_report: spectrum of ideal
loop_report: spectrum of none
loop_report: spectrum of der
loop_report: spectrum of cla
loop_report: spectrum of ila_rot
loop_report: spectrum of ila_add
loop_report: spectrum of dwa
loop_report: wrote doc/dem_spectra.png

The table is printed by ``python -m elkar.dem.loop_report build/signoff/dac/spec/loop`` from ``signoff run -j 6 signoff/dac.toml`` in a clone of commit 586b186. On this block's mismatch the median ranks the schemes DWA, ILA by addition, ILA by rotation, CLA, no DEM and DER. The paper ranks the improvement DWA, ILA, CLA, DER and finds CLA and DER below no DEM. DER is below no DEM here too, but CLA lies above it, on element errors with a sigma near 0.2 % where the paper drew them uniformly within +/-0.5 %. The worst DWA sample lies 1.2 dB under the ideal DAC's 97.8 dB SNDR, and some samples lie up to 2.0 dB above it. The cause of those was not traced.

.. figure:: dem_spectra.png
   :alt: Spectra of the quantizer output for each scheme

   Quantizer output spectra of sample 1 at tt for each scheme, relative to the tone, written by ``python -m elkar.dem.loop_report build/signoff/dac/spec/loop --sample 1 --plot doc/dem_spectra.png`` from ``signoff run -j 6 signoff/dac.toml`` on commit 586b186. Above twice the band each point is the peak of 16 bins.

The stretch row ``loop_sfdr_dwa`` asks for 100 dB on the worst sample and is missed by sample 31 at 99.98 dB, where the largest spur is its third harmonic. The ideal DAC in the same loop already has its third harmonic at -102.0 dBc, from the 2-bit quantizer at -6 dBFS, so the bound leaves the DAC 2 dB. The miss is listed in ``signoff/pending`` as the row ``elkar:loop:sfdr_dwa``, narrowed from the locked pending row of the loop study, because the lock check takes only rows that drop or narrow a locked row. The SNDR row, 95 dB, is met with 96.6 dB.

The seven schemes take 0.6 s on one core for one sample. A whole sample, with the nine operating points on the extracted block, took 3 to 11 s of wall time in the run above, on six cores at once.

The tests in ``tests/test_loop.py`` check the model against second calculations. With the ideal DAC, the in-band quantization noise (the harmonic groups left out) is -99.51 dB against -99.39 dB from the sum of the squared NTF over the same bins with a uniform error of step 2, within the 2 dB allowed. With element 4 made 1 % high and no DEM, the SNDR predicted from the reported DAC error power is 69.26 dB against the 69.27 dB measured, within 1 dB, and the second harmonic rises from -116.3 to -88.3 dBc. With equal elements DWA gives the ideal SNDR, and with a 0.5 % spread it beats no DEM by 27.8 dB. On a synthetic output with the second and third harmonics at -80 and -90 dBc, and the other way round, ``h2``, ``h3``, ``sfdr`` and ``sndr`` agree with their hand values within 0.05 dB.

The loop leaves out the dynamic errors of the block. Each element is a fixed current, measured at the static operating points with both outputs at 0.6 V, so neither the switching charge of each pulse (R18, Switching charge in the user guide to the DAC top cell) nor the finite output impedance (0.075 % over 0.4 V at tt, Compliance bench) enters it. The modulator's integrator holds both outputs near one voltage, where the switching charge is smallest. The start-up after the reference is applied (about 9.5 us) is not modelled either.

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
