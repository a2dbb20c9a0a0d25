{% macro tian(name, voltage_run, current_run, source, node) -%}
let {{ name }} = -1/(1-1/(2*({{ voltage_run }}.i({{ source }})*{{ current_run }}.v({{ node }})-{{ voltage_run }}.v({{ node }})*{{ current_run }}.i({{ source }}))+{{ voltage_run }}.v({{ node }})+{{ current_run }}.i({{ source }})))
{%- endmacro %}
{% macro falling_crossing(name, prefix="") -%}
* In integrate mode the loop gain also rises through 0 dB at a few hertz, so only the first
* falling crossing is the unity-gain frequency.
let {{ name }}_db = db({{ name }})
let {{ name }}_deg = cph({{ name }})*180/pi
meas ac {{ prefix }}ugf_hz when {{ name }}_db=0 fall=1
meas ac {{ name }}_phase_deg find {{ name }}_deg at={{ prefix }}ugf_hz
let {{ name }}_margin = 180 + {{ name }}_phase_deg
echo "{{ prefix }}pm_deg = $&{{ name }}_margin"
{%- endmacro %}
