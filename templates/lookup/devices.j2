{% macro instance(name, device, model, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ model }} W={{ "%g" | format(device.w) }} L={{ "%g" | format(device.l) }} nf={{ device.nf }} ad={{ "%g" | format(device.junction_area) }} as={{ "%g" | format(device.junction_area) }} pd={{ "%g" | format(device.junction_perimeter) }} ps={{ "%g" | format(device.junction_perimeter) }} m=1
{%- endmacro %}
{% macro figures(name, model, names) -%}
{% for figure in names -%}
let {{ name }}_{{ figure }} = @m.x{{ name }}.m{{ model }}[{{ figure }}]
print {{ name }}_{{ figure }}
{% endfor -%}
{%- endmacro %}
{% macro bin(name, model) -%}
showmod m.x{{ name }}.m{{ model }} : lmin lmax wmin wmax
{%- endmacro %}
