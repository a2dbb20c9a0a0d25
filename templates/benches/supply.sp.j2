{% import "benches/trim.j2" as trim_bank -%}
* supply: current drawn from vdd, ibias's own branch included
{{ header }}
.param ibias={{ ibias }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vreset reset 0 0
Ibias vdd bias {ibias}

{{ trim_bank.drivers(trim) }}

Xdut vcm sum out vcm reset bias {{ trim.lines | join(" ") }} vdd vss integrator
Lop out sum 1e12
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}

.control
op
let idd = -i(vdd)
echo "idd_a = $&idd"
{{ trim_bank.code_figure() }}
.endc
.end
