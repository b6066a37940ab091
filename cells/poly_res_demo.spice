* xhigh_po resistor demonstration cell
.subckt poly_res_demo A B VSS
XR1 A N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2 N1 N2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XR3 N2 N3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XR4 N3 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
