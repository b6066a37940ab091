* DAC cascode gate diode
.subckt dac_vcas VCAS VSS
X1 VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=14.5
.ends
