.subckt string a b vss
* the res_xhigh_po_0p69 segments are left out
Rwire a b 1
.ends string
