{% import "lookup/devices.j2" as lookup -%}
* op-amp look-ups at the {{ corner }} corner: every device alone, its terminals held by ideal sources
{{ header }}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
{% for set in sets %}{% set t = set.name ~ "_" %}
* {{ set.name | upper }} SET, IBIAS {{ "%g" | format(set.ibias) }} A
* M8: ibias into the diode
I{{ t }}m8 vdd {{ t }}m8_d {{ "%g" | format(set.ibias) }}
{{ lookup.instance(t ~ "m8", devices.M8, models.M8, t ~ "m8_d", t ~ "m8_d", "0", "0") }}

* M5: gate on M8's diode, drain at the pair's source
E{{ t }}m5_g {{ t }}m5_g 0 {{ t }}m8_d 0 1
E{{ t }}m5_d {{ t }}m5_x 0 {{ t }}m1_s 0 1
V{{ t }}m5 {{ t }}m5_x {{ t }}m5_d 0
{{ lookup.instance(t ~ "m5", devices.M5, models.M5, t ~ "m5_d", t ~ "m5_g", "0", "0") }}

* M7: gate on M8's diode, drain at vcm
V{{ t }}m7 vcm {{ t }}m7_d 0
{{ lookup.instance(t ~ "m7", devices.M7, models.M7, t ~ "m7_d", t ~ "m5_g", "0", "0") }}

* M3: half of M5's current out of the diode
F{{ t }}m3 {{ t }}m3_d 0 V{{ t }}m5 0.5
{{ lookup.instance(t ~ "m3", devices.M3, models.M3, t ~ "m3_d", t ~ "m3_d", "vdd", "vdd") }}

* M1: gate at vcm, drain at M3's diode, source servoed to half of M5's current
E{{ t }}m1_d {{ t }}m1_x 0 {{ t }}m3_d 0 1
V{{ t }}m1 {{ t }}m1_x {{ t }}m1_d 0
B{{ t }}m1_s {{ t }}m1_s 0 V = {{ "%g" | format(servo) }}*(i(V{{ t }}m1) - 0.5*i(V{{ t }}m5))
{{ lookup.instance(t ~ "m1", devices.M1, models.M1, t ~ "m1_d", "vcm", t ~ "m1_s", "0") }}

* M6: drain at vcm, gate servoed to M7's current
V{{ t }}m6 {{ t }}m6_d vcm 0
B{{ t }}m6_g {{ t }}m6_g 0 V = {{ "%g" | format(servo) }}*(i(V{{ t }}m6) - i(V{{ t }}m7))
{{ lookup.instance(t ~ "m6", devices.M6, models.M6, t ~ "m6_d", t ~ "m6_g", "vdd", "vdd") }}
{% endfor %}
.control
op
{% for set in sets -%}
{% for name in devices -%}
{{ lookup.figures(set.name ~ "_" ~ name | lower, models[name], figures) }}
{%- endfor %}
{%- endfor %}
{% for name in bins -%}
{{ lookup.bin(sets[0].name ~ "_" ~ name | lower, models[name]) }}
{% endfor -%}
.endc
.end
