# Review table

Each finding of the design review of the architecture is listed with the test or run that covers it in this tree, or with the part of the work that it will come with. A finding whose part is not built yet is still open.

| No. | Finding | Covered by | State |
|---|---|---|---|
| R1 | CI time was not budgeted by run count | `.ci/run` prints the elapsed time of every stage and the total. The sizing script puts all mismatch pairs in one deck and all Monte Carlo units in one deck (`elkar/sizing/`). | covered for the unit cell. The run-count table of the whole DAC is checked when `dac8` lands. |
| R2 | The unit's mismatch was under-estimated at ff | `elkar/sizing/` sizes at ff, -40 C and confirms the chosen unit by Monte Carlo of at least 200 instances in one deck, for at most 0.30 %. `tests/test_sizing.py` holds the selection to that target (a 0.31 % candidate is refused) and refuses a confirmation from fewer than 200 instances. The committed `cells/sizing.toml`, written by `make sizing`, records 400 instances at 0.272 % (seed 2). | covered |
| R3 | A full-size dummy ring does not fit the area | The unit is split into `dac_seg` segments, each a cell of its own, so the array can place segments. The area table and the segment dummy ring come with the array and `dac8`. | open, with the array |
| R4 | The settling row could not see its 1 pF load | comes with the settling bench | open, with the dynamic benches |
| R5 | The DAC was one work item | The work is split into issues: unit cell, primitives and rules, array and top, dynamic benches. | covered by the issue plan |
| R6 | A met row could be re-added to the pending list | `signoff/pending` is the locked list with rows only dropped. `signoff run` compares it with the lock. | covered |
| R7 | The open-cascode fault could pass compliance or void the run | The layout link from `VCAS` to the cascode gate is one wire, and `cascode_gate_open_lvs` cuts it on `dac_unit`. The compliance fault comes with the compliance bench. | LVS part covered, compliance part open |
| R8 | Extraction would have been C only | `signoff/dac.toml` sets `parasitics = "rc"` on `dac_seg`, `dac_cascsw` and `dac_unit`, the cells with MOS devices. | covered for the unit cells |
| R9 | A partly widened unit could escape | comes with `wide_unit` and the static bench | open, with the array |
| R10 | CI ran sign-off on layouts it had not built | `.ci/run` runs `make build` before `signoff run`. The venv's `bin` is first on `PATH` for every stage, and `elkar` is imported from the tree through `PYTHONPATH`, never installed. | covered |
| R11 | The loop's band excluded the harmonics | comes with the converter loop model | open, with the loop |
