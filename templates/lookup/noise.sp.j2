{% import "devices.j2" as kit -%}
{% import "lookup/devices.j2" as lookup -%}
* gate noise look-ups at the {{ corner }} corner: each device alone, its gate held at its operating point
{{ header }}
{% for item in items %}
* {{ item.name | upper }}
Vd_{{ item.name }} d_{{ item.name }} 0 {{ "%.10g" | format(item.polarity * item.vds) }}
Vb_{{ item.name }} b_{{ item.name }} 0 {{ "%.10g" | format(-item.polarity * item.vsb) }}
Vg_{{ item.name }} g_{{ item.name }} 0 {{ "%.10g" | format(item.polarity * item.vgs) }} ac 1
Hsense_{{ item.name }} sense_{{ item.name }} 0 Vd_{{ item.name }} 1
{{ kit.mos(item.device, item.model, name=item.name, drain="d_" ~ item.name, gate="g_" ~ item.name, source="0", body="b_" ~ item.name) }}
{% endfor %}
.control
op
{% for item in items -%}
let {{ item.name }}_current = abs(i(vd_{{ item.name }}))
print {{ item.name }}_current
{% endfor -%}
* With one frequency ngspice writes no integrated plot, so each spectrum is the current plot.
{% for item in items -%}
noise v(sense_{{ item.name }}) vg_{{ item.name }} lin 1 {{ "%g" | format(frequency) }} {{ "%g" | format(frequency) }}
let {{ item.name }}_frequency = frequency
let {{ item.name }}_density = inoise_spectrum
print {{ item.name }}_frequency {{ item.name }}_density
{% endfor -%}
.endc
.end
