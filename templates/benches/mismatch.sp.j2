{% import "benches/measures.j2" as measure -%}
{% import "benches/trim.j2" as trim_bank -%}
* mismatch: one op-amp's dc gain, unity-gain frequency and offset against the yield row's limits
{{ header }}
.param ibias={{ ibias }}
.param gain_min_db={{ "%g" | format(limits.gain_min_db) }} ugf_min_hz={{ "%g" | format(limits.ugf_min_hz) }} offset_max_v={{ "%g" | format(limits.offset_max_v) }}
.csparam gain_min={gain_min_db}
.csparam ugf_min={ugf_min_hz}
.csparam offset_max={offset_max_v}
.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vreset reset 0 0

{{ trim_bank.drivers(trim) }}

* INTEGRATOR FROM ITS CELLS
* Every figure comes from the one op-amp, so that each sample is judged on its own draw. With the
* inductor shorted the loop is the unity-feedback copy of the loop bench; at 1e12 H it only sets
* the operating point of the integrator.
Ibias vdd bias {ibias}
Xamp vcm sum amp bias vdd vss ota
Vprobe out amp dc 0 ac 0
Iprobe 0 out dc 0 ac 0
{{ trim_bank.bank("R1", "vcm", "sum", trim) }}
XC1 sum out sky130_fd_pr__cap_mim_m3_1 W={{ "%g" | format(c1.unit_w) }} L={{ "%g" | format(c1.unit_l) }} m={{ c1.units }}
Xreset out sum reset vss reset_switch
Lop out sum 1e-6

* LOAD: R2 and Rff1 to vcm, wiring
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}

.control
* offset in unity feedback
op
let offset = v(out)-v(vcm)
set offset_v = "$&offset"

* dc gain in unity feedback
alter vprobe acmag=1
ac lin 1 1 1
alter vprobe acmag=0
alter iprobe acmag=1
ac lin 1 1 1
{{ measure.tian("unity", "ac1", "ac2", "vprobe", "out") }}
let unity_gain = db(unity)
set gain_db = "$&unity_gain"

* unity-gain frequency of the integrator
alter lop 1e12
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 40 1e3 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e9
{{ measure.tian("loop", "ac3", "ac4", "vprobe", "out") }}
{{ measure.falling_crossing("loop") }}

let sample_pass = ($gain_db >= gain_min) & (ugf_hz >= ugf_min) & (abs($offset_v) <= offset_max)
echo "dc_gain_db = $gain_db"
echo "offset_v = $offset_v"
echo "sample_pass = $&sample_pass"

* phase margin in reset mode
* The switch closes across C1, so the op-amp drives its own input through it as at the start of
* every conversion. The pass above leaves this margin to its own rows.
alter vreset dc = $&supply
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 40 1e3 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e3 1e9
{{ measure.tian("closed", "ac5", "ac6", "vprobe", "out") }}
{{ measure.falling_crossing("closed", "reset_") }}
{{ trim_bank.code_figure() }}
.endc
.end
