* reset switch alone: resistance near 0 V, gate at vdd and source at vcm
{{ header }}
{{ switch }}
Vgate gate 0 {vdd}
Vsource source 0 {vdd/2}
Vdrain drain 0 {vdd/2+{{ "%g" | format(step) }}}
X1 drain source gate 0 reset_switch

.control
op
let ron = {{ "%g" | format(step) }}/abs(i(vdrain))
echo "ron_ohms = $&ron"
.endc
.end
