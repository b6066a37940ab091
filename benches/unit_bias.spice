* unit bench bias
.subckt unit_bias VDD VBN VCAS VSS
* copy of the reference current, one device per source segment
Xcopy1 PB VBN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=13
Xcopy2 C1 VBN C2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=13
Xcopy3 C2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=13

* PMOS mirror
Xmirror1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
Xmirror2 VCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2

* cascode gate diode
Xdiode VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=14.5
.ends
