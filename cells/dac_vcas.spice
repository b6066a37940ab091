* DAC cascode gate diode
.subckt dac_vcas VCAS VSS
X1 VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=7.5
.ends
