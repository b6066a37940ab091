* DAC cascode and switch pair
.subckt dac_cascsw OUTP OUTN SWP SWN VCAS SRC VSS
X1 COM VCAS SRC VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35
X2 OUTP SWP COM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
X3 OUTN SWN COM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
.ends
