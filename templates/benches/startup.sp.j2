{% import "benches/trim.j2" as trim_bank -%}
* startup: the integrator held in reset while vdd ramps up from zero, against its operating point
{{ header }}
.param ibias={{ ibias }}
* The operating point takes the dc value and the transient starts from the ramp's zero.
Vdd vdd 0 dc {vdd} pwl(0 0 {{ "%g" | format(startup.ramp) }} {vdd})
Vss vss 0 0
Ecm vcm 0 vdd 0 0.5
Ereset reset 0 vdd 0 1
Ibias vdd bias {ibias}

{{ trim_bank.drivers(trim) }}

Xdut vcm sum out vcm reset bias {{ trim.lines | join(" ") }} vdd vss integrator

* LOAD: R2 and Rff1 to vcm, wiring
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}

.control
* operating point at full supply
op
let vz_op = v(xdut.xamp.vz)
let out_op = v(out)-v(vcm)

* supply ramp
tran {{ "%g" | format(startup.step) }} {{ "%g" | format(startup.ramp + startup.settle) }} 0 {{ "%g" | format(startup.step) }}
meas tran vz_end_v find v(xdut.xamp.vz) at={{ "%g" | format(startup.ramp + startup.settle) }}
meas tran out_end_v find v(out) at={{ "%g" | format(startup.ramp + startup.settle) }}
meas tran vcm_end_v find v(vcm) at={{ "%g" | format(startup.ramp + startup.settle) }}

* distance from the operating point, printed as magnitudes
let vz_error = abs(vz_end_v-op1.vz_op)
let out_error = abs(out_end_v-vcm_end_v-op1.out_op)
echo "vz_error_v = $&vz_error"
echo "out_error_v = $&out_error"
{{ trim_bank.code_figure() }}
.endc
.end
