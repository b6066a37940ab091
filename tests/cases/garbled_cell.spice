* a cell whose instance line lost its parameter value
.subckt garbled D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w= l=13
.ends
