{% import "benches/measures.j2" as measure -%}
{% import "benches/loop_circuit.j2" as circuit with context -%}
* corners: the integrator's loop gain and dc gain at each bias and output level, Tian probe at the op-amp output
{{ header }}
.param ibias={{ "%g" | format(conditions[0].ibias) }}
{{ circuit.sources() }}

{{ circuit.integrator() }}

{{ circuit.unity_copy() }}

.control
* Each condition alters the parameters and resets, which applies them and drops the alters of
* the condition before. Its two runs are then named ac1 and ac2, because the plots are destroyed
* at its end.
{%- for condition in conditions %}

* CONDITION {{ loop.index }}: ibias {{ "%g" | format(condition.ibias) }} A, output at vcm{% if condition.offset %} {{ "%+g" | format(condition.offset) }} V{% endif %}
alterparam ibias={{ "%g" | format(condition.ibias) }}
alterparam out_offset={{ "%g" | format(condition.offset) }}
reset
alter vprobe acmag=1
alter vprobecopy acmag=1
ac dec 40 1 1e9
alter vprobe acmag=0
alter vprobecopy acmag=0
alter iprobe acmag=1
alter iprobecopy acmag=1
ac dec 40 1 1e9
{{ measure.tian("loop", "ac1", "ac2", "vprobe", "out") }}
{{ measure.tian("copy", "ac1", "ac2", "vprobecopy", "fed") }}
{{ measure.falling_crossing("loop", suffix=loop.index) }}
let copy_db = db(copy)
meas ac dc_gain_db{{ loop.index }} find copy_db at=1
destroy all
{%- endfor %}
.endc
.end
