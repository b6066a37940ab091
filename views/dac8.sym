v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist dac8"
spice_sym_def="** dac8 is not defined here: include cells/dac8.spice or the extracted netlist of dac8"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IREF dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D0 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D2 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D4 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D5 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D6 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=D7 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 100 -140 0 1 0.2 0.2 {}
T {VDD} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 103 0 0 0.2 0.2 {hcenter=true}
T {IREF} -95 -106 0 0 0.2 0.2 {}
T {D0} -95 -66 0 0 0.2 0.2 {}
T {D1} -95 -46 0 0 0.2 0.2 {}
T {D2} -95 -26 0 0 0.2 0.2 {}
T {D3} -95 -6 0 0 0.2 0.2 {}
T {D4} -95 14 0 0 0.2 0.2 {}
T {D5} -95 34 0 0 0.2 0.2 {}
T {D6} -95 54 0 0 0.2 0.2 {}
T {D7} -95 74 0 0 0.2 0.2 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
