{% import "benches/measures.j2" as measure -%}
{% import "benches/trim.j2" as trim_bank -%}
* noise: the integrator's input-referred noise from 10 Hz to 4 kHz, R1's thermal noise added
{{ header }}
.param ibias={{ ibias }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vreset reset 0 0
Vin vin vcm dc 0 ac 1
Ibias vdd bias {ibias}

{{ trim_bank.drivers(trim) }}

Xdut vin sum out vcm reset bias {{ trim.lines | join(" ") }} vdd vss integrator
* The inductor across C1 only sets the operating point.
Lop out sum 1e12
Btemperature kelvin 0 V=temper+273.15

* LOAD: R2 and Rff1 to vcm, wiring
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}

.control
* R1 carries vin's whole step, because sum stays at vcm, so the step reads the string to the
* closed tap and its switch.
{{ measure.resistor_value("r1", "vin", "kelvin") }}
echo "r1_ohms = $r1_ohms"
noise v(out) vin dec 40 {{ band[0] }} {{ band[1] }}
{{ measure.band_noise("vin_rms_v", ["r1"], band[0], band[1]) }}
{{ trim_bank.code_figure() }}
.endc
.end
