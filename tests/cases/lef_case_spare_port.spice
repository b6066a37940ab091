* a port with no direction in the table, for the LEF abstract tests
.subckt lef_case SPARE
.ends
