* lone_resistor: one res_xhigh_po_0p69 with r1 and sub at 0 V, read at a small dc voltage on r0
{{ header }}
.temp {{ temp }}
Vr0 r0 0 dc 0.01
XR r0 0 0 sky130_fd_pr__res_xhigh_po_0p69 L={{ length }} m=1
.control
op
let ohms = 0.01/abs(i(vr0))
echo "ohms = $&ohms"
.endc
.end
