v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac8 at code 4 (D0 to D3 high) with both outputs held at 0.6 V.
Include a netlist of dac8 and the kit models before you simulate.} 100 -300 0 0 0.3 0.3 {}
C {dac8.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -140 0 0 {name=p1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 140 0 0 {name=p2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -100 0 0 {name=p3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 -60 0 0 {name=p4 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=p5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -120 -20 0 0 {name=p6 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -120 0 0 0 {name=p7 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} -120 20 0 0 {name=p8 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} -120 40 0 0 {name=p9 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} -120 60 0 0 {name=p10 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} -120 80 0 0 {name=p11 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p12 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 20 0 1 {name=p13 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -400 -260 0 0 {name=VVDD value=1.2}
C {devices/lab_pin.sym} -400 -290 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 -230 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -300 -260 0 0 {name=VVSS value=0}
C {devices/lab_pin.sym} -300 -290 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} -300 -230 0 0 {name=l2 lab=GND}
C {devices/isource.sym} -200 -260 0 0 {name=IIREF value=2u}
C {devices/lab_pin.sym} -200 -290 0 0 {name=p16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -230 0 0 {name=p17 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} -400 260 0 0 {name=VD0 value=1.2}
C {devices/lab_pin.sym} -400 230 0 0 {name=p18 sig_type=std_logic lab=D0}
C {devices/gnd.sym} -400 290 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -320 260 0 0 {name=VD1 value=1.2}
C {devices/lab_pin.sym} -320 230 0 0 {name=p19 sig_type=std_logic lab=D1}
C {devices/gnd.sym} -320 290 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -240 260 0 0 {name=VD2 value=1.2}
C {devices/lab_pin.sym} -240 230 0 0 {name=p20 sig_type=std_logic lab=D2}
C {devices/gnd.sym} -240 290 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -160 260 0 0 {name=VD3 value=1.2}
C {devices/lab_pin.sym} -160 230 0 0 {name=p21 sig_type=std_logic lab=D3}
C {devices/gnd.sym} -160 290 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -80 260 0 0 {name=VD4 value=0}
C {devices/lab_pin.sym} -80 230 0 0 {name=p22 sig_type=std_logic lab=D4}
C {devices/gnd.sym} -80 290 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} 0 260 0 0 {name=VD5 value=0}
C {devices/lab_pin.sym} 0 230 0 0 {name=p23 sig_type=std_logic lab=D5}
C {devices/gnd.sym} 0 290 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 80 260 0 0 {name=VD6 value=0}
C {devices/lab_pin.sym} 80 230 0 0 {name=p24 sig_type=std_logic lab=D6}
C {devices/gnd.sym} 80 290 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} 160 260 0 0 {name=VD7 value=0}
C {devices/lab_pin.sym} 160 230 0 0 {name=p25 sig_type=std_logic lab=D7}
C {devices/gnd.sym} 160 290 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 280 0 0 0 {name=VOUTP value=0.6}
C {devices/lab_pin.sym} 280 -30 0 0 {name=p26 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} 280 30 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 380 0 0 0 {name=VOUTN value=0.6}
C {devices/lab_pin.sym} 380 -30 0 0 {name=p27 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} 380 30 0 0 {name=l12 lab=GND}
