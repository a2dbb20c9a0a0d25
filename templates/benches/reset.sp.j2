{% import "benches/trim.j2" as trim_bank -%}
* reset: the integrator reset from either end of its swing, against the level that reset holds
{{ header }}
.param ibias={{ ibias }}
.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 100
Vin vin_source vcm 0
Rin vin_source vin 1k
* ngspice's transient takes its operating point from a source's dc value, so the control section
* sets it to each source's value at the time zero of the pulses, but for the operating point where
* reset alone holds the output.
Vreset reset_source 0 dc 0 pwl(0 0 {{ "%g" | format(reset.delay) }} 0 {{ "%g" | format(reset.delay + reset.edge) }} {vdd})
Rreset reset_source reset {{ "%g" | format(reset.drive_ohms) }}
Ibias vdd bias {ibias}

{{ trim_bank.drivers(trim) }}

Xdut vin sum out vcm reset bias {{ trim.lines | join(" ") }} vdd vss integrator

* START LEVEL
* A conductance across C1 in series with a source holds the output at vcm plus the source's value
* in every operating point. It falls to zero in the transient's first edge, before reset rises.
Vrelease release 0 dc 1 pwl(0 1 {{ "%g" | format(reset.edge) }} 0)
Bstart out held i = v(out,held)*v(release)*{{ "%g" | format(reset.hold_siemens) }}
Vstart held sum dc 0

* LOAD: R2 and Rff1 to vcm, wiring
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}

.control
* level that reset holds
alter vreset dc = $&supply
alter vrelease dc = 0
op
let out_held = v(out)
echo "held_v = $&out_held"
alter vreset dc = 0
alter vrelease dc = 1
{% for side in reset.sides %}
* reset from vcm {{ "%+g" | format(side.offset) }} V
alter vstart dc = {{ "%g" | format(side.offset) }}
tran {{ "%g" | format(reset.step) }} {{ "%g" | format(reset.stop) }} 0 {{ "%g" | format(reset.step) }}
meas tran {{ side.name }}_start_v find v(out) at=0
meas tran {{ side.name }}_end_v find v(out) at={{ "%g" | format(reset.measure) }}
let {{ side.name }}_offset = {{ side.name }}_start_v-op1.out_held
let {{ side.name }}_residue = abs({{ side.name }}_end_v-op1.out_held)
set {{ side.name }}_residue = "$&{{ side.name }}_residue"
echo "{{ side.name }}_offset_v = $&{{ side.name }}_offset"
echo "{{ side.name }}_residue_v = $&{{ side.name }}_residue"
{% endfor %}
* the larger residue
let residue = ($high_residue + $low_residue + abs($high_residue - $low_residue))/2
echo "reset_residue_v = $&residue"
{{ trim_bank.code_figure() }}
.endc
.end
