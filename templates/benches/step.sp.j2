{% import "benches/measures.j2" as measure -%}
{% import "benches/trim.j2" as trim_bank -%}
* step: the integrator released from reset, an input step's ramp and the SCR DAC's pulse into sum
{{ header }}
.param ibias={{ ibias }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vreset reset 0 pwl(0 {vdd} {{ "%g" | format(times.release) }} {vdd} {{ "%g" | format(times.release + edge) }} 0)
Vin vin vcm pwl(0 0 {{ "%g" | format(times.ramp) }} 0 {{ "%g" | format(times.ramp + edge) }} {{ "%g" | format(step_v) }} {{ "%g" | format(times.ramp_end) }} {{ "%g" | format(step_v) }} {{ "%g" | format(times.ramp_end + edge) }} 0)
Ibias vdd bias {ibias}

{{ trim_bank.drivers(trim) }}

Xdut vin sum out vcm reset bias {{ trim.lines | join(" ") }} vdd vss integrator

* LOAD: R2 and Rff1 to vcm, wiring
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}

* DAC PULSES
* Each rises in 1 ns and decays with the SCR DAC's mean lifetime. The first draws charge from
* sum, the second pushes it in, which the op-amp's output must sink.
{% for pulse in pulses -%}
Idac{{ loop.index }} {{ "sum 0" if pulse.sign > 0 else "0 sum" }} exp(0 {{ "%g" | format(dac_peak) }} {{ "%g" | format(pulse.start) }} 1n {{ "%g" | format(pulse.start + edge) }} {{ "%g" | format(tau) }})
{% endfor %}
.save v(out) v(sum) v(vcm){% for vector in probes | map(attribute="vectors") | sum(start=[]) | unique %} {{ vector }}{% endfor %}

.control
tran {{ "%g" | format(edge / 2) }} {{ "%g" | format(times.stop) }} 0 {{ "%g" | format(edge / 2) }}

* ramp against 1/(R1 C1) of the records, R1 at the nominal code's tap
meas tran ramp_start find v(out) at={{ "%g" | format(times.slope[0]) }}
meas tran ramp_stop find v(out) at={{ "%g" | format(times.slope[1]) }}
let slope = (ramp_stop-ramp_start)/{{ "%g" | format(times.slope[1] - times.slope[0]) }}
let slope_error = slope/({{ "%g" | format(-step_v / (r1_ohms * c1_farads)) }})-1
echo "slope_error = $&slope_error"

* swing and the virtual ground
meas tran out_min_v min v(out) from={{ "%g" | format(times.ramp) }} to={{ "%g" | format(times.stop) }}
meas tran out_max_v max v(out) from={{ "%g" | format(times.ramp) }} to={{ "%g" | format(times.stop) }}
let sum_error = abs(v(sum)-v(vcm))
meas tran sum_excursion_v max sum_error from={{ "%g" | format(times.ramp) }} to={{ "%g" | format(times.stop) }}

* settling at the end of each period
* The output drifts with the op-amp's offset through R1, so the settled line is extrapolated
* back from two and three periods after the pulse.
{% for pulse in pulses -%}
meas tran before{{ loop.index }} find v(out) at={{ "%g" | format(pulse.start - edge) }}
meas tran end{{ loop.index }} find v(out) at={{ "%g" | format(pulse.start + ts) }}
meas tran second{{ loop.index }} find v(out) at={{ "%g" | format(pulse.start + 2 * ts) }}
meas tran third{{ loop.index }} find v(out) at={{ "%g" | format(pulse.start + 3 * ts) }}
let error{{ loop.index }} = abs((end{{ loop.index }}-2*second{{ loop.index }}+third{{ loop.index }})/(second{{ loop.index }}-before{{ loop.index }}))
{% endfor -%}
let settling_error = error1
{% for pulse in pulses[1:] -%}
let settling_error = (settling_error+error{{ loop.index + 1 }}+abs(settling_error-error{{ loop.index + 1 }}))/2
{% endfor -%}
echo "settling_error = $&settling_error"
{{ trim_bank.code_figure() }}
{% for probe in probes -%}
let {{ probe.name }}_trace = {{ probe.trace }}
meas tran {{ probe.name }} min {{ probe.name }}_trace from={{ "%g" | format(times.ramp) }} to={{ "%g" | format(times.stop) }}
{% endfor -%}
.endc
.end
