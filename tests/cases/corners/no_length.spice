.subckt string a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 m=1
.ends string
