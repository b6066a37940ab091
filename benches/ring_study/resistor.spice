* Five-stage ring with the resistor share of the schematic study
* It carries the block's name so that the ring benches run it (benches/ring_design.toml, -D schematic=...).
.subckt ring_osc VDD VSS IREF EN CLK
* reference diode, its copy and the PMOS bias diode
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XN1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
* supply share into the reference diode, 8 segments of 13 um of xhigh_po
XR1 VDD RN1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR2 RN1 RN2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR3 RN2 RN3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR4 RN3 RN4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR5 RN4 RN5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR6 RN5 RN6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR7 RN6 RN7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
XR8 RN7 IREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=13
* stage 1, a NAND with EN
XPS1 SP1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI1 C1 C5 SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XPE1 C1 EN SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI1 C1 C5 SM1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XNE1 SM1 EN SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XNS1 SN1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
* stage 2
XPS2 SP2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI2 C2 C1 SP2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI2 C2 C1 SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS2 SN2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
* stage 3
XPS3 SP3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI3 C3 C2 SP3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI3 C3 C2 SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS3 SN3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC3 C3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
* stage 4
XPS4 SP4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI4 C4 C3 SP4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI4 C4 C3 SN4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS4 SN4 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC4 C4 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
* stage 5
XPS5 SP5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI5 C5 C4 SP5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI5 C5 C4 SN5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS5 SN5 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC5 C5 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
* output buffer, a starved inverter without capacitor and two inverters
XPS6 SP6 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI6 B1 C5 SP6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI6 B1 C5 SN6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS6 SN6 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XPB2 B2 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNB2 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XPB3 CLK B2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XNB3 CLK B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
.ends
