{% macro mos(device, model, name=none, drain=none, gate=none, source=none, body=none) -%}
X{{ name or device.name }} {{ drain or device.drain }} {{ gate or device.gate }} {{ source or device.source }} {{ body or device.body }} {{ model }} W={{ "%g" | format(device.w) }} L={{ "%g" | format(device.l) }} nf={{ device.nf }} ad={{ "%g" | format(device.drain_junction[0]) }} as={{ "%g" | format(device.source_junction[0]) }} pd={{ "%g" | format(device.drain_junction[1]) }} ps={{ "%g" | format(device.source_junction[1]) }} m=1
{%- endmacro %}
{% macro resistor(name, plus, minus, body, length) -%}
X{{ name }} {{ plus }} {{ minus }} {{ body }} sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(length) }} m=1
{%- endmacro %}
{% macro mim(name, top, bottom, w, l, units) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ "%g" | format(w) }} L={{ "%g" | format(l) }} m={{ units }}
{%- endmacro %}
