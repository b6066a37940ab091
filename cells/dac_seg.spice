* DAC source segment
.subckt dac_seg D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=13
.ends
