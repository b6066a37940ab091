* Current-starved ring oscillator with restored stages
.subckt ring_osc VDD VSS IREF EN CLK
* reference diode, its copy and the PMOS bias diode
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XN1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
* stage 1, driven by the enable gate
XPS1 SP1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI1 C1 A1 SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI1 C1 A1 SN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS1 SN1 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=5.7 l=4.8
XPR1 R1 C1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XNR1 R1 C1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
* stage 2
XPS2 SP2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI2 C2 R1 SP2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI2 C2 R1 SN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS2 SN2 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.7 l=4.8
XPR2 R2 C2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XNR2 R2 C2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
* stage 3, restored by the enable gate
XPS3 SP3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XPI3 C3 R2 SP3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNI3 C3 R2 SN3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XNS3 SN3 IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8
XC3 C3 VSS sky130_fd_pr__cap_mim_m3_1 w=5.7 l=4.8
* enable gate, low EN holds X3 high, A1 low and every capacitor charged
XPG1 X3 C3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XPG2 X3 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5
XNG1 X3 C3 G3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5
XNG2 G3 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.5
XPA1 A1 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNA1 A1 X3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* output buffer from the enable inverter
XPB1 B1 A1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNB1 B1 A1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XPB2 B2 B1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNB2 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XPB3 B3 B2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNB3 B3 B2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XPB4 CLK B3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XNB4 CLK B3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
.ends
