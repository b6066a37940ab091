* DAC cascode bias: a copy of the reference current mirrored into VCAS
.subckt dac_bias VDD VBN VCAS VSS
* copy of the reference current, the source stack's W/L at a quarter of its area
X1 PB VBN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=6.5
X2 C1 VBN C2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=6.5
X3 C2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=6.5
* PMOS mirror, four fingers a side
X4 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
X5 VCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
.ends
