{% macro tian(name, voltage_run, current_run, source, node) -%}
let {{ name }} = -1/(1-1/(2*({{ voltage_run }}.i({{ source }})*{{ current_run }}.v({{ node }})-{{ voltage_run }}.v({{ node }})*{{ current_run }}.i({{ source }}))+{{ voltage_run }}.v({{ node }})+{{ current_run }}.i({{ source }})))
{%- endmacro %}
{% macro falling_crossing(name, prefix="", suffix="") -%}
* In integrate mode the loop gain also rises through 0 dB at a few hertz, so only the first
* falling crossing is the unity-gain frequency.
let {{ name }}_db = db({{ name }})
let {{ name }}_deg = cph({{ name }})*180/pi
meas ac {{ prefix }}ugf_hz{{ suffix }} when {{ name }}_db=0 fall=1
meas ac {{ name }}_phase_deg{{ suffix }} find {{ name }}_deg at={{ prefix }}ugf_hz{{ suffix }}
let {{ name }}_margin = 180 + {{ name }}_phase_deg{{ suffix }}
echo "{{ prefix }}pm_deg{{ suffix }} = $&{{ name }}_margin"
{%- endmacro %}
{% macro last_crossing(name, prefix) -%}
* Second measure of the crossing: the last one through unit magnitude, with the phase wrapped, so
* that it shares no step with the falling-crossing measure. A wrapped phase above zero lies past
* -180 deg, so 360 deg comes off and the margin reads negative.
let {{ name }}_magnitude = mag({{ name }})
let {{ name }}_wrapped = 180/pi*ph({{ name }})
meas ac {{ prefix }}ugf_hz when {{ name }}_magnitude=1 cross=last
meas ac {{ name }}_wrapped_deg find {{ name }}_wrapped at={{ prefix }}ugf_hz
let {{ prefix }}pm_deg = 180+{{ name }}_wrapped_deg-360*({{ name }}_wrapped_deg gt 0)
echo "{{ prefix }}pm_deg = $&{{ prefix }}pm_deg"
{%- endmacro %}
{% macro resistor_value(name, source, node, step=0.01) -%}
* The resistor's value at the operating point, from a small step of the source that drives it
dc {{ source }} 0 {{ step }} {{ step }}
let {{ name }}_read = abs({{ step }}/({{ source }}#branch[1]-{{ source }}#branch[0]))
let {{ name }}_kelvin = v({{ node }})[0]
set {{ name }}_ohms = "$&{{ name }}_read"
set {{ name }}_kelvin = "$&{{ name }}_kelvin"
{%- endmacro %}
{% macro band_noise(figure, names, low, high) -%}
* ngspice gives the res_xhigh_po body no thermal noise, so each resistor's 4kTR over the band is
* added to the integrated input noise.
let {{ figure }}_devices = inoise_total
let {{ figure }} = sqrt(inoise_total^2{% for name in names %} + 4*1.380649e-23*${{ name }}_kelvin*${{ name }}_ohms*({{ high }}-{{ low }}){% endfor %})
echo "{{ figure }} = $&{{ figure }}"
echo "{{ figure }}_devices = $&{{ figure }}_devices"
{%- endmacro %}
