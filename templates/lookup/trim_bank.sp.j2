{% import "devices.j2" as kit -%}
{% macro figures(name, middle) -%}
let {{ name }}_ron_least = vecmin({{ name }}_ron)
let {{ name }}_ron_most = vecmax({{ name }}_ron)
let {{ name }}_ron_vcm = ({{ name }}_ron[{{ middle - 1 }}]+{{ name }}_ron[{{ middle }}])/2
echo "{{ name }}_ron_least = $&{{ name }}_ron_least"
echo "{{ name }}_ron_most = $&{{ name }}_ron_most"
echo "{{ name }}_ron_vcm = $&{{ name }}_ron_vcm"
{%- endmacro %}
* trim bank look-ups at the {{ corner }} corner: candidate switches alone, then the bank at every code
{{ header }}
{{ cells }}
* Junction leakage of a few pA must not sit under ngspice's own gmin, and the on-resistance is a
* few mV over a fraction of a uA, so the tolerances are far below their defaults.
.option gmin={{ "%g" | format(gmin) }} reltol=1e-6 vntol=1e-12 abstol=1e-15
Vvdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vin vin 0 {vdd/2}
Vlow low 0 {vdd/2-{{ vref }}}
Vhigh high 0 {vdd/2+{{ vref }}}

* CANDIDATE SWITCHES
* Each is off with its tap at vcm and at either end of the swing, and on behind the string of the
* shortest tap.
{% for candidate in candidates %}{% set c = "c" ~ loop.index0 %}
{% for side in sides -%}
V{{ c }}_{{ side }} {{ c }}_{{ side }} vcm 0
{{ kit.mos(candidate, model, name=c ~ "_" ~ side, drain=side, gate="0", source=c ~ "_" ~ side, body="0") }}
{% endfor -%}
{{ kit.resistor(c ~ "_string", "vin", c ~ "_tap", "0", shortest) }}
V{{ c }}_on {{ c }}_on vcm 0
{{ kit.mos(candidate, model, name=c ~ "_on", drain=c ~ "_tap", gate="vdd", source=c ~ "_on", body="0") }}
{% endfor %}
* BANK AT EVERY CODE
{% for code in codes -%}
Vsum{{ code }} sum{{ code }} 0 dc {vdd/2} ac 1
Xbank{{ code }} vin sum{{ code }} {% for line in codes %}{{ "vdd" if line == code else "0" }} {% endfor %}0 trim_bank
{% endfor %}
* NOMINAL CODE WITH THE RESET SWITCH
Vsum_total sum_total 0 {vdd/2}
Xbank_total vin sum_total {% for line in codes %}{{ "vdd" if line == nominal else "0" }} {% endfor %}0 trim_bank
Xreset vcm sum_total 0 0 reset_switch

.control
op
{% for candidate in candidates %}{% set c = "c" ~ loop.index0 -%}
{% for side in sides -%}
let {{ c }}_{{ side }}_leakage = abs(i(v{{ c }}_{{ side }}))
echo "{{ c }}_{{ side }}_leakage = $&{{ c }}_{{ side }}_leakage"
{% endfor -%}
{% endfor -%}
let total_leakage = abs(i(vsum_total))
echo "total_leakage = $&total_leakage"

* capacitance on sum, from the current that a volt at sum drives into each bank
ac lin 1 {{ "%g" | format(frequency) }} {{ "%g" | format(frequency) }}
let frequency_found = real(frequency)
echo "frequency_found = $&frequency_found"
{% for code in codes -%}
let code{{ code }}_capacitance = -imag(i(vsum{{ code }}))/(2*pi*real(frequency))
echo "code{{ code }}_capacitance = $&code{{ code }}_capacitance"
{% endfor %}
* on-resistance over the swing
dc vin {{ "%.10g" | format(sweep[0]) }} {{ "%.10g" | format(sweep[1]) }} {{ "%.10g" | format(sweep[2]) }}
let sweep_points = length(v(vin))
echo "sweep_points = $&sweep_points"
{% for candidate in candidates %}{% set c = "c" ~ loop.index0 -%}
let {{ c }}_ron = (v({{ c }}_tap)-v({{ c }}_on))/i(v{{ c }}_on)
{{ figures(c, middle) }}
{% endfor -%}
{% for code in codes -%}
let code{{ code }}_ron = (v(xbank{{ code }}.tap{{ code }})-v(sum{{ code }}))/i(vsum{{ code }})
{{ figures("code" ~ code, middle) }}
{% endfor -%}
.endc
.end
