# Unit current cell

The unit cell `dac_unit` sinks 2 uA into one of its two outputs. The current is set by a stack of LVT NMOS source segments whose gates share `VBN`, an LVT cascode with its gate on `VCAS` holds the drain of the stack, and a switch pair steers the current to `OUTP` or `OUTN`. Each source segment is a cell of its own (`dac_seg`), so that the array can spread one unit over several positions.

## Sizes

`make sizing` runs `elkar/sizing/` and writes `cells/sizing.toml`. The sizes below are from that run (Monte Carlo seed 2).

| Device | W (um) | L (um) | Count |
|---|---|---|---|
| source segment | 8 | 13 | 3 in series |
| cascode | 12 | 0.35 | 1 |
| switch | 3 | 0.35 | 2 |
| cascode bias diode (bench) | 2 | 14.5 | 1 |

The source length is set by mismatch. The kit varies only the threshold, and the fitted coefficient of `nfet_01v8_lvt` is 5.29 mV um from 2,000 pairs (the model card gives 5.456 mV um). At ff, -40 C the stack's gm/ID is 8.4 /V, which predicts 0.25 % for the unit. The same run placed 400 whole units in one deck and measured 0.272 % at ff, -40 C, against the 0.30 % design target.

At a 0.4 V output the top segment and the cascode stay in saturation at every corner. The least margin (Vds - Vdsat) is 13 mV on the top segment and 14 mV on the cascode, both at ss, 85 C. The lower segments are in their linear region by design, because the stack acts as one long channel. The switch is in its linear region with its gate at VDD and drops at most 14 mV.

## Layout

| Cell | Extent (um) | Area from LVS (um2) |
|---|---|---|
| `dac_seg` | 14.26 x 10.88 | 149.59 |
| `dac_cascsw` | 5.52 x 21.08 | 114.21 |
| `dac_unit` | 14.26 x 53.72 | 760.49 |

The extents are printed by the generators and the areas by `signoff run signoff/dac.toml`.

Each segment carries a substrate tap strip below its device. The cascode and switch cell has a second tap strip between the cascode and the switches, because the 12 um cascode would otherwise put the switches beyond the 15 um latch-up distance of the first strip. The link from the `VCAS` pad to the cascode gate is one met1 wire (`vcas_link`), which the planted fault `cascode_gate_open_lvs` cuts.

## Bench and results

`benches/unit.sp` runs on the extracted `dac_unit`. A reference unit, cascoded like the units and closed into a diode by its own on switch, takes the ideal 2 uA and sets `VBN`. The cascode gate is made by `benches/unit_bias.spice` from kit transistors: a copy of the reference current is mirrored by PMOS devices into the bias diode. Two units are held at 0.6 V. The bench prints the current of the first, the difference of the two scaled by 1/sqrt(2) as an estimate of one unit's sigma, and the change of the first while its output is swept from 0.4 V to 0.8 V.

The results below are from `signoff run signoff/dac.toml` on this tree (40 Monte Carlo samples at each corner, all at 1.08 V).

| Parameter | Limit | tt, 27 C | ss, 85 C | ff, -40 C | Status |
|---|---|---|---|---|---|
| unit current at 0.6 V (uA) | 1.9 to 2.1 | 1.99994 | 1.99991 | 1.99995 | met |
| current change, 0.4 V to 0.8 V (%) | at most 1 | 0.097 | 0.158 | 0.076 | met |
| unit sigma(dI/I) | at most 0.004 | 0.0025 | 0.0022 | 0.0030 | met |
