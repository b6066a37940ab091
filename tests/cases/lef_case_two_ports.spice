* two output ports, for the LEF abstract tests
.subckt lef_case OUTP OUTN
.ends
