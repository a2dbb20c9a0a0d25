{% import "benches/measures.j2" as measure -%}
{% import "benches/trim.j2" as trim_bank -%}
{% import "benches/loop_circuit.j2" as circuit with context -%}
* loop: the integrator's loop gain in integrate and reset modes, Tian probe at the op-amp output
{{ header }}
.param ibias={{ ibias }}
{{ circuit.sources() }}

{{ circuit.integrator() }}

{{ circuit.unity_copy() }}

* OPEN-LOOP COPY FOR THE DC SLOPE
* The unity-feedback copy with its loop opened at the inverting input, which a dc source drives.
Ibiasopen vdd biasopen {ibias}
Xopen vcm openin openout biasopen vdd vss ota
Vopen openin vcm dc 0
Vholdopen openr1 openout dc {-out_offset}
{{ trim_bank.bank("R1open", "vcm", "openr1", trim) }}
XR2open openout vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1open openout vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwireopen openout 0 {{ "%g" | format(wiring_c) }}

* RESET-MODE COPY
* The switch is closed across C1, so the op-amp drives its own input through the switch.
Ibiasreset vdd biasreset {ibias}
Vclosed closed 0 {vdd}
Xreset_amp vcm sumreset ampreset biasreset vdd vss ota
Vprobereset outreset ampreset dc 0 ac 0
Iprobereset 0 outreset dc 0 ac 0
{{ trim_bank.bank("R1reset", "vcm", "sumreset", trim) }}
XC1reset sumreset outreset sky130_fd_pr__cap_mim_m3_1 W={{ "%g" | format(c1.unit_w) }} L={{ "%g" | format(c1.unit_l) }} m={{ c1.units }}
Xreset_switch outreset sumreset closed vss reset_switch
XR2reset outreset vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1reset outreset vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwirereset outreset 0 {{ "%g" | format(wiring_c) }}

.control
alter vprobe acmag=1
alter vprobecopy acmag=1
alter vprobereset acmag=1
ac dec 40 1 1e9
alter vprobe acmag=0
alter vprobecopy acmag=0
alter vprobereset acmag=0
alter iprobe acmag=1
alter iprobecopy acmag=1
alter iprobereset acmag=1
ac dec 40 1 1e9
{{ measure.tian("loop", "ac1", "ac2", "vprobe", "out") }}
{{ measure.tian("copy", "ac1", "ac2", "vprobecopy", "fed") }}
{{ measure.tian("closed", "ac1", "ac2", "vprobereset", "outreset") }}
{{ measure.falling_crossing("loop") }}
{{ measure.falling_crossing("closed", "reset_") }}
let copy_db = db(copy)
meas ac dc_gain_db find copy_db at=1

* SECOND INJECTION POINT
* The same loop broken at the op-amp's inverting input
alter iprobe acmag=0
alter iprobecopy acmag=0
alter iprobereset acmag=0
alter vprobegate acmag=1
ac dec 40 1 1e9
alter vprobegate acmag=0
alter iprobegate acmag=1
ac dec 40 1 1e9
{{ measure.tian("gate", "ac3", "ac4", "vprobegate", "gate") }}
{{ measure.last_crossing("gate", "gate_") }}

* DC SLOPE OF THE OPENED LOOP
* The loop closes where the output meets the inverting input, which the unity-feedback copy
* finds; the slope across a small step either side of that point is the dc gain.
op
let balance = v(fedin)-v(vcm)
let below = balance-{{ "%g" | format(dc_step) }}
let above = balance+{{ "%g" | format(dc_step) }}
set below = "$&below"
set above = "$&above"
alter vopen dc = $below
op
let out_below = v(openout)
set out_below = "$&out_below"
alter vopen dc = $above
op
let open_gain = abs(v(openout)-$out_below)/{{ "%g" | format(2 * dc_step) }}
let dc_gain_slope_db = db(open_gain)
echo "dc_gain_slope_db = $&dc_gain_slope_db"

* GAPS BETWEEN THE TWO METHODS
let dc_gain_gap_db = abs(ac2.dc_gain_db-dc_gain_slope_db)
let ugf_gap = abs(ac4.gate_ugf_hz/ac2.ugf_hz-1)
let pm_gap_deg = abs(ac4.gate_pm_deg-ac2.loop_margin)
echo "dc_gain_gap_db = $&dc_gain_gap_db"
echo "ugf_gap = $&ugf_gap"
echo "pm_gap_deg = $&pm_gap_deg"
{{ trim_bank.code_figure() }}
.endc
.end
