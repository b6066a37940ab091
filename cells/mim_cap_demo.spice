* MiM capacitor demonstration cell
.subckt mim_cap_demo TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
