* one output port, for the LEF abstract tests
.subckt lef_case OUTP
.ends
