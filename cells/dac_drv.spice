* DAC switch driver: make-before-break gate drive for one switch pair
.subckt dac_drv D SWP SWN VDD VSS
* input inverter
X1 DN D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X2 DN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* skewed output inverters, strong pull-up and weak pull-down
X3 SWP DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X4 SWP DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
X5 SWN D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X6 SWN D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends
