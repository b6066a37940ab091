# ELKAR

ELKAR (Element Layout Kit for Arrays and Rings) is a Python layout-primitive library for the SKY130 low-threshold devices, built on laygo2, together with the blocks that prove it. The central block is the feedback DAC of a delta-sigma converter: an 8-element thermometer current-steering DAC at 2 uA per unit, 1.2 V nominal and judged for yield at 1.08 V. Every unit is a cascoded LVT NMOS sink (a series stack of source segments, a cascode and a switch pair), so the library's first cells are that unit and its parts.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `dac_seg` | one source segment with its substrate tap | `D G S VSS` |
| `dac_cascsw` | the cascode and the switch pair, with substrate taps | `OUTP OUTN SWP SWN VCAS SRC VSS` |
| `dac_unit` | the source segments in series, one `dac_cascsw`, substrate taps | `OUTP OUTN SWP SWN VCAS VBN VSS` |
| `dac_array` | the 27 source segments of the eight units and the reference in one common-centroid map, a ring of 28 dummy segments and a p+ guard ring | `TOP1` to `TOP8`, `TOPREF`, `VBN`, `VSS` |
| `dac_bias` | a copy of the reference current and the PMOS mirror of the cascode-gate branch, in p+ and n-well guard rings | `VDD VBN VCAS VSS` |
| `dac_vcas` | the long NMOS diode that closes the cascode-gate branch, in a p+ guard ring | `VCAS VSS` |
| `dac_drv` | the make-before-break driver of one switch pair | `D SWP SWN VDD VSS` |
| `dac8` | the DAC: `dac_array`, nine `dac_cascsw` (the reference's switch held on), eight `dac_drv`, `dac_bias` and `dac_vcas` in one guard ring | `VDD VSS IREF D0`...`D7 OUTP OUTN` |
| `mim_cap_demo` | one 5 um by 5 um `mim_cap`, for the ring oscillator's sign-off | `TOP BOT` |
| `poly_res_demo` | four 10 um `poly_res` segments in series, in a p+ guard ring | `A B VSS` |
| `ring_osc` | the 8.192 MHz clock: three current-starved stages with MiM node capacitors, restored by weak inverters, an enable NAND and an output buffer, in guard rings (`doc/ring_osc.rst`) | `VDD VSS IREF EN CLK` |
| `relax_osc` | the second clock source: two ramps on MiM and NMOS gate capacitors, a poly-resistor reference, two comparators and a NAND latch, in a guard ring; not signed off (`doc/relax_osc.rst`) | `VDD VSS IREF EN CLK` |

The sizes of the unit come from `cells/sizing.toml`, which `make sizing` writes from fresh ngspice runs (`elkar/sizing/`). The SPICE schematics in `cells/` are written to the same numbers, and a test holds them equal. The layout generators in `layout/` read the file at run time and write `build/gds/<cell>.gds`.

## Benches

Each bench is an ngspice deck in `benches/` with a Python post script beside it where the figures need more than a measure. `signoff/dac.toml` and `signoff/ring.toml` run them on the extracted cells at tt, ss and ff, and `benches/design.toml` and `benches/ring_design.toml` hold the same corners with the two crossings (ss at -40 C, ff at 85 C) for runs while designing. `benches/ring_study/` holds the plan's two ring forms that the ring's schematic study compared, and the script of its mismatch budget. `benches/relax_design.toml` holds the relaxation oscillator's five corners and the crossings for its schematic runs, and `benches/relax_study/` its mismatch budget, the ramp's start-level bench and a study form with mirror-load comparators.

| Bench | Cell | Stimulus and figures |
|---|---|---|
| `unit` | `dac_unit` | two units against a cascoded reference: unit current, mismatch and output compliance |
| `static` | `dac8` | codes 0 to 8 with both outputs at 0.6 V: unit current, element deviations, endpoint INL, and the complement error of `OUTP + OUTN` |
| `compliance` | `dac8` | all elements on one output swept from 0.4 V to 0.8 V, then on the other: the worse change of current |
| `settle` | `dac8` | code steps 0 to 8, 8 to 0 and 3 to 5 into 1 pF held at 0.6 V through 5 kohm: the worst time to within 80 nA |
| `supply` | `dac8` | DWA selections clocked at 8.192 MHz at 1.2 V: the average current out of `VSS` |
| `loop` | `dac8` | the element currents of each of 40 samples at tt from the static operating points, through the third-order CIFB loop with each DEM scheme: in-band SNDR, SFDR and the second and third harmonics |
| `ring` | `ring_osc` | `EN` low for 200 ns, high to 3320 ns, low for 400 ns: frequency, duty, start time, idle toggles and supply current over ten periods after the first three |
| `ring_supply` | `ring_osc` | three transients at the supply and 50 mV either side: the supply sensitivity of the frequency |
| `relax`, `relax_supply` | `relax_osc` | the same two benches for the relaxation oscillator; `relax` also fails a run whose `CLK` is not below 10 % of VDD until `EN` rises |
| `relax_start` | `relax_osc` | the ramps' start level against VDD, at 1.03 and 1.13 V (design only) |
| `ring_powerup`, `relax_powerup` | `ring_osc`, `relax_osc` | the supply ramped over 100 ns with `EN` low: the highest `CLK`, its crossings of half the supply and when it last stood above 10 % (design only) |
| `startup` | `dac8` | code 8 with the 2 uA reference switched on at 20 ns: the time until the full scale settles within 80 nA |
| `veriloga_*` | `dac8` | the static, compliance, settling and supply benches run on the extracted block and on the Verilog-A model: the model's worst departure over its tolerance |
| `dip` | `dac_unit` | one unit on `dac_drv` and one on plain inverters: the switch common-node dip (design only) |
| `glitch` | `dac8` | one element pulsed at 8.192 MHz with the outputs at 0.6 V and 0.4 V apart: charge error per edge and per pulse (design only) |

## Library

`elkar/tech/sky130/` holds the kit's layer map, the rule numbers, the placement and routing grids and the templates `nmos_lvt`, `pmos_lvt`, `ptap`, `ntap`, `via_stack`, the MiM capacitor `mim_cap` and the 2 kohm per square poly resistor `poly_res`, all written on laygo2's template, grid and database classes. laygo2's own GDS export needs gdspy, so the project writes GDS with `klayout.db` instead, keeping every placed cell as a named sub-cell.

`elkar/primitives/` draws from those templates:

| Primitive | What it places |
|---|---|
| `current_mirror` | reference and output units interleaved on one diffusion in a mirrored pattern, with dummy fingers at both ends |
| `switch_pair` | two matched switches on one diffusion sharing their source column, with dummy fingers |
| `unit_array` | a unit cell in a common-centroid map of elements by segments, a full ring of dummy units, the series chain of each element and the gate and source rails |
| `guard_ring` | a closed tap ring around a box, p+ or n+ in an n-well, contacted along every side and strapped to met1 |

`elkar/rules.py` is the ELKAR ring rule, which extraction cannot replace: every array of equal gates must sit in a closed, contacted tap ring of the right type, with a dummy on every perimeter position. `elkar/dem/` holds the models of the four dynamic element matching methods of the reference paper (DER, CLA, ILA by rotation and by addition, DWA), the checks of its tables and the third-order CIFB loop of its section IV (`elkar/dem/loop.py`), which the `loop` bench runs on the extracted element currents. `doc/` holds the user guide to the cells, the primitives, the DEM work and the design review.

## Views

`views/` holds what you need to place and simulate `dac8` without its generators: the xschem symbol `dac8.sym` with a testbench `dac8_tb.sch`, the LEF abstract `dac8.lef`, which `make build` writes again from the GDS and sign-off holds equal to the built one, and the Verilog-A model `dac8.va`, which `make build` compiles with OpenVAF into `build/osdi/dac8.osdi`. Four command benches of `signoff/dac.toml` run the model beside the extracted block. `doc/views.rst` describes the three views and `doc/datasheet.rst` is the datasheet, which `make datasheet` writes from one sign-off run.

## Commands

On a fresh machine you need the tools of the SKY130 analog flow on `PATH` (ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, xschem and OpenVAF), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every cell. Then:

| Command | What it does |
|---|---|
| `make` | sets up the virtual environment under `build/venv`, builds every layout, netlist and view (`make build`), and runs sign-off (`make signoff`); about 12 minutes on 4 cores |
| `make test` | sets up what is missing and runs the unit tests |
| `make rules` | checks every GDS under `build/gds` against the ELKAR ring rule and the NPC enclosure of its poly contacts (licon.15) |
| `make rtl` | synthesises the DWA selector `rtl/dwa_selector.v` with Yosys, simulates it with Icarus Verilog on the paper's sequence and a 10,000-cycle random one, and compares every cycle with the Python model in `elkar/dem/`; `make test` runs it first |
| `make yield` | runs the static bench of `dac8` on 500 samples at tt, ss and ff in one `signoff sim` call and pools the element sigmas (`elkar/yield_table.py`); about 20 minutes with `JOBS=4` |
| `make sizing` | runs the unit-cell sizing again and rewrites `cells/sizing.toml` |
| `make stimulus` | rewrites `benches/supply_inputs.inc`, the DWA input sequence of the supply bench, from `elkar/dem/supply_stimulus.py` |
| `make datasheet` | writes `doc/datasheet.rst` and its three plots from the sign-off run in `build/signoff/dac`; give `RUN_COMMIT=<commit>` when the run was made on another commit than the tree's |
| `make clean` | removes built layouts, extraction and sign-off output |

The two times were taken in a clone of commit 49fa6d6 on a machine with 8 cores. `rm -rf build && time env HOME=$(mktemp -d) make`, held to 4 cores with `taskset -c 0-3`, took 12 minutes 9 s, and `make yield JOBS=4` took 20 minutes 21 s. `signoff run` uses every core that it is allowed unless `-j` says otherwise.

`elkar` is imported from the tree (`PYTHONPATH` is set by the Makefile) and is never installed into the environment, so a patched copy of the project imports its own code.

## Sign-off

`signoff run signoff/dac.toml` runs the kit's DRC decks (KLayout and Magic), LVS with Magic and Netgen, RC extraction with Magic, and the project's benches on the extracted netlists at the tt, ss and ff corners, with fixed-seed Monte Carlo. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and CI accepts it, but it is not a sign-off. `signoff run signoff/ring.toml` does the same for `ring_osc` and the two template cells, and every row of the ring's specification is met on the extracted cell (`doc/ring_osc.rst`, Sign-off). The rows of `signoff/pending` today name the relaxation oscillator, whose schematic, benches and layout are built (`doc/relax_osc.rst`) and whose sign-off on the extracted cell misses its supply sensitivity at `slow_rc` and its spread, one `tool:` row and the row `elkar:loop:sfdr_dwa`, narrowed from the locked loop row, for the stretch row `loop_sfdr_dwa`, which is missed by 0.02 dB and gates nothing, so they cover no failing item. `make` ended in `SIGNOFF PASS dac` in a clone of commit 49fa6d6, and again in a clone of commit f665041 with the shared lock beside it. The specification is `signoff/dac.limits.toml`, an exact copy of the locked file, and `signoff/pending` lists what is not built or not met yet.

`.ci/run` installs what it needs, runs `make test`, `make build`, `make rules` and sign-off, prints `signoff/pending` and the time of each stage.
