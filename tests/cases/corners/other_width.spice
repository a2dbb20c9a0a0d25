.subckt string a b vss
XR1 a mid vss sky130_fd_pr__res_xhigh_po_0p69 L=100 m=1
XR2 mid b vss sky130_fd_pr__res_xhigh_po_1p41 L=100 m=1
.ends string
