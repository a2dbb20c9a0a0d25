.subckt string a b vss
* two res_xhigh_po_0p69 segments and a wire
XR1 a mid vss sky130_fd_pr__res_xhigh_po_0p69 L=100 m=1
XR2 mid b vss sky130_fd_pr__res_xhigh_po_0p69 L=0.5 m=2
Rwire b 0 1
.ends string
