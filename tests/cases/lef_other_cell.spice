* a cell of another name, for the LEF abstract tests
.subckt other_case OUTP
.ends
