{% macro figures(name, model, names) -%}
{% for figure in names -%}
let {{ name }}_{{ figure }} = @m.x{{ name }}.m{{ model }}[{{ figure }}]
print {{ name }}_{{ figure }}
{% endfor -%}
{%- endmacro %}
{% macro bin(name, model) -%}
showmod m.x{{ name }}.m{{ model }} : lmin lmax wmin wmax
{%- endmacro %}
