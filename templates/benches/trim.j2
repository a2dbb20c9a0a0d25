{% macro drivers(trim) -%}
* TRIM CODE
* One line is high, the one of the tap that code selects. The deck runs at the nominal code,
* {{ trim.nominal }}, unless a row's at sets code.
.param code={{ trim.nominal }}
.csparam code={code}
{%- for line in trim.lines %}
V{{ line }} {{ line }} 0 {code=={{ loop.index0 }} ? vdd : 0}
{%- endfor %}
{%- endmacro %}
{% macro bank(name, vin, sum, trim) -%}
X{{ name }} {{ vin }} {{ sum }} {{ trim.lines | join(" ") }} vss trim_bank
{%- endmacro %}
{% macro code_figure() -%}
echo "trim_code = $&code"
{%- endmacro %}
