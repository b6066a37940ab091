| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unit-current sigma(dI/I), element 1 against the mean of all eight, scaled by sqrt(8/7) | at most 0.004 | 0.0022 | 1 | ff, sigma of 2 samples | 0.0016 | 0.0022 | met |
| mean unit current from a 2 uA reference, within 5 % | at least 1.9, at most 2.1 | 1.9998 | uA | ss | 1.9998 | 2.0001 | met |
| code step to within 0.5 % of full scale, into 1 pF held at 0.6 V through 5 kohm | at most 50 | 33.5 | ns | ss | 30.2 | 33.5 | met |
| whole cell with dummies and guard ring (0.015 mm2) | at most 15000 | 12652 | um2 | the bounding box of dac8 | 12652 | 12652 | met |
| in-band SNDR of the third-order CIFB loop with the ideal DAC | no limit |  | dB |  |  |  | not measured (stretch) |
| in-band SNDR of the third-order CIFB loop with DWA, worst of 2 samples | at least 95 |  | dB |  |  |  | not measured (stretch) |
| code step to within 0.5 % of full scale at the nominal supply, where the triode switches settle slowest | at most 50 | 36.8 | ns | ss vdd=1.2 | 34.6 | 36.8 | met |
| largest departure of OUTP + OUTN from its mean over codes 0 to 8, as a share of full scale | at most 0.1 | 0.12 | % | tt | 0.03 | 0.12 | not met |
| endpoint max \|INL\| of the worst sample | at most 0.02 | 0.0083 | LSB | ss sample 1 | 0.0025 | 0.0083 | met (stretch) |
| a made-up stretch row whose worst sample is its least | at least 20 | 25 | dB | tt sample 2 | 25 | 30 | met (stretch) |
