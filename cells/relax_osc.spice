* Relaxation oscillator with two MiM ramps and a NAND latch
.subckt relax_osc VDD VSS IREF EN CLK
* reference diode
XN0A IREF IREF N0M VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XN0B N0M IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
* reference copy into the resistor
XNRA VREF IREF NRM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XNRB NRM IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XR1 VDD RM11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR2 RM11 RM12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR3 RM12 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR4 VDD RM21 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR5 RM21 RM22 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR6 RM22 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR7 VDD RM31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR8 RM31 RM32 VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
XR9 RM32 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=21
* Hold the reference still against the comparators' kickback.
XKR VSS VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12
* ramp sink, steered to the ramping capacitor
XNSA S IREF NSM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XNSB NSM IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16
XNCA RA PA S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XNCB RB PB S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
* ramp capacitors, top plates on the ramps
XCA RA VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCB RB VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XKA VSS RA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=6
XKB VSS RB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=6
* reset switches and their half-size dummies
XPRA RA PA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPDA RA PAN RA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XPRB RB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XPDB RB PBN RB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
* comparator bias, a low-density chain for headroom and a long PMOS diode for the loads
XNBA NB IREF NBM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16
XNBB NBM IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16
XPB0 NB NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XPB1 TB NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XNT0 TB TB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
XNL PL TB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XPB2 PL PL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* comparator A
XNTA TA TB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
XN1A VDD RA TA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XN2A OA VREF TA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XPLA OA PL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* comparator B
XNTB TBB TB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2
XN1B VDD RB TBB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XN2B OB VREF TBB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1
XPLB OB PL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* latch, Q = NAND(OB, QB, EN) and QB = NAND(OA, Q)
XPQ1 Q OB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XPQ2 Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XPQ3 Q EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XNQ1 Q OB Q1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XNQ2 Q1 QB Q2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
XNQ3 Q2 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
XPQB1 QB OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
XPQB2 QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XNQB1 QB OA QB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XNQB2 QB1 Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
* phase gates, PA = Q and EN, PB = QB and EN
XPGA1 PAN Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XPGA2 PAN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XNGA1 PAN Q GA VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
XNGA2 GA EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
XPHA PA PAN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XNHA PA PAN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XPGB1 PBN QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XPGB2 PBN EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XNGB1 PBN QB GB VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
XNGB2 GB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5
XPHB PB PBN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
XNHB PB PBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
* output buffer from QB
XPO1 O1 QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
XNO1 O1 QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XPO2 CLK O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5
XNO2 CLK O1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
.ends
