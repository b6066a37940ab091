Unit current cell
=================

The unit cell ``dac_unit`` sinks 2 uA into one of its two outputs. The current is set by a stack of LVT NMOS source segments whose gates share ``VBN``, an LVT cascode with its gate on ``VCAS`` holds the drain of the stack, and a switch pair steers the current to ``OUTP`` or ``OUTN``. Each source segment is a cell of its own (``dac_seg``), so that the array can spread one unit over several positions.

Sizes
-----

``make sizing`` runs ``elkar/sizing/`` and writes ``cells/sizing.toml``. It sizes at the three corners of the specification and at the two crossings, ss at -40 C and ff at 85 C. The sizes and figures below are from ``make sizing`` in a clone of commit 0698088 (Monte Carlo seed 2), which wrote the committed file unchanged in 228 s on one core.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Count
   * - source segment
     - 8
     - 13
     - 3 in series
   * - cascode
     - 12
     - 0.35
     - 1
   * - switch
     - 3
     - 0.35
     - 2
   * - cascode gate diode (``dac_vcas``)
     - 1
     - 7.5
     - 1

The source length is set by mismatch. The kit varies only the threshold, and the fitted coefficient of ``nfet_01v8_lvt`` is 5.29 mV um from 2,000 pairs (the model card gives 5.456 mV um). At ff, -40 C the stack's gm/ID is 8.4 /V, which predicts 0.25 % for the unit. The same run placed 400 whole units in one deck and measured 0.275 % at ff, -40 C, against the 0.30 % design target.

At a 0.4 V output the top segment and the cascode stay in saturation at every corner and crossing. The least margin (Vds - Vdsat) is 13 mV on the top segment at ss, -40 C and 13 mV on the cascode at ss, 85 C. The lower segments are in their linear region by design, because the stack acts as one long channel. The switch is in its linear region with its gate at VDD and drops at most 14 mV at the three corners, which is the limit the switch is chosen by, and 22 mV at ss, -40 C, where the headroom check covers it.

The cascode gate diode is chosen twice. First each source candidate is screened with the diode fed an ideal 2 uA. Then, for the chosen source, every diode option is simulated in the bias branch as ``dac_bias`` draws it, a copy of the source stack at half its W and L and a PMOS mirror of W 4 um and L 2 um, and the option with the largest least margin over the five corners is taken. The copy and mirror deliver 1.68 to 1.80 uA, not 2 uA, so the two choices differ. Before the second step the block's ``VCAS`` lay 14 to 29 mV under the sizing run's figures, which left the top segment below its Vdsat at ss (user guide to the DAC top cell, Cascode bias margin). ``tests/test_cells.py`` holds the branch's sizes equal to those of ``cells/dac_bias.spice``.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Extent (um)
     - Area from LVS (um2)
   * - ``dac_seg``
     - 14.26 x 10.50
     - 149.73
   * - ``dac_cascsw``
     - 3.22 x 22.06
     - 71.03
   * - ``dac_unit``
     - 14.26 x 54.70
     - 780.02

The extents are the bounding boxes of the built GDS files, read with the command given in the user guide to the DAC top cell (Area), and the areas are those that LVS reported in ``signoff run signoff/dac.toml``, both in ``make`` in a clone of commit 49fa6d6.

Each segment carries a substrate tap strip below its device. The cascode and switch cell has a second tap strip between the cascode and the switches, because the 12 um cascode would otherwise put the switches beyond the 15 um latch-up distance of the first strip. The switches are one ``switch_pair`` row: a dummy finger, the ``OUTP`` switch, the shared source ``COM``, the ``OUTN`` switch and a dummy finger. The link from the ``VCAS`` pad to the cascode gate is one met1 wire (``vcas_link``), which the planted fault ``cascode_gate_open_lvs`` cuts.

Bench and results
-----------------

``benches/unit.sp`` runs on the extracted ``dac_unit``. A reference unit, cascoded like the units and closed into a diode by its own on switch, takes the ideal 2 uA and sets ``VBN``. The cascode gate comes from the extracted ``dac_bias`` and ``dac_vcas``, the same cells that ``dac8`` will place, so the bench holds no kit device outside a layout. Two units are held at 0.6 V. The bench prints the current of the first, the difference of the two scaled by 1/sqrt(2) as an estimate of one unit's sigma, and the change of the first while its output is swept from 0.4 V to 0.8 V.

The results below are from ``signoff sim benches/design.toml unit --corner tt,ss,ff --samples 40`` on commit 0698088 and the same with ``--samples 0`` for the nominal figures (40 Monte Carlo samples at each corner, the samples of CI, all at 1.08 V).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
     - Status
   * - unit current at 0.6 V (uA)
     - 1.9 to 2.1
     - 2.0000
     - 1.9999
     - 2.0000
     - met
   * - current change, 0.4 V to 0.8 V (%)
     - at most 1
     - 0.074
     - 0.135
     - 0.063
     - met
   * - unit sigma(dI/I)
     - at most 0.004
     - 0.0025
     - 0.0022
     - 0.0030
     - met

The crossings of the corners are in the user guide to the primitives, because they were run with the bias cells in place.
