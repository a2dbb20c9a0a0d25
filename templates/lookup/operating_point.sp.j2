{% import "devices.j2" as kit -%}
{% import "lookup/devices.j2" as lookup -%}
* op-amp look-ups at the {{ corner }} corner: every device alone, its terminals held by ideal sources
{{ header }}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
{% for set in sets %}{% set t = set.name ~ "_" %}
* {{ set.name | upper }} SET, IBIAS {{ "%g" | format(set.ibias) }} A
* M8: ibias into the diode
I{{ t }}m8 vdd {{ t }}m8_d {{ "%g" | format(set.ibias) }}
{{ kit.mos(devices.M8, models.M8, name=t ~ "m8", drain=t ~ "m8_d", gate=t ~ "m8_d", source="0", body="0") }}

* M5: gate on M8's diode, drain at the pair's source
E{{ t }}m5_g {{ t }}m5_g 0 {{ t }}m8_d 0 1
E{{ t }}m5_d {{ t }}m5_x 0 {{ t }}m1_s 0 1
V{{ t }}m5 {{ t }}m5_x {{ t }}m5_d 0
{{ kit.mos(devices.M5, models.M5, name=t ~ "m5", drain=t ~ "m5_d", gate=t ~ "m5_g", source="0", body="0") }}

* M7: gate on M8's diode, drain at vcm
V{{ t }}m7 vcm {{ t }}m7_d 0
{{ kit.mos(devices.M7, models.M7, name=t ~ "m7", drain=t ~ "m7_d", gate=t ~ "m5_g", source="0", body="0") }}

* M3: half of M5's current out of the diode
F{{ t }}m3 {{ t }}m3_d 0 V{{ t }}m5 0.5
{{ kit.mos(devices.M3, models.M3, name=t ~ "m3", drain=t ~ "m3_d", gate=t ~ "m3_d", source="vdd", body="vdd") }}

* M1: gate at vcm, drain at M3's diode, source servoed to half of M5's current
E{{ t }}m1_d {{ t }}m1_x 0 {{ t }}m3_d 0 1
V{{ t }}m1 {{ t }}m1_x {{ t }}m1_d 0
B{{ t }}m1_s {{ t }}m1_s 0 V = {{ "%g" | format(servo) }}*(i(V{{ t }}m1) - 0.5*i(V{{ t }}m5))
{{ kit.mos(devices.M1, models.M1, name=t ~ "m1", drain=t ~ "m1_d", gate="vcm", source=t ~ "m1_s", body="0") }}

* M6: drain at vcm, gate servoed to M7's current
V{{ t }}m6 {{ t }}m6_d vcm 0
B{{ t }}m6_g {{ t }}m6_g 0 V = {{ "%g" | format(servo) }}*(i(V{{ t }}m6) - i(V{{ t }}m7))
{{ kit.mos(devices.M6, models.M6, name=t ~ "m6", drain=t ~ "m6_d", gate=t ~ "m6_g", source="vdd", body="vdd") }}

* REPLICA AND NULLING DEVICE
* M12: gate on M3's diode, its current into M10
{{ kit.mos(devices.M12, models.M12, name=t ~ "m12", drain=t ~ "vz", gate=t ~ "m3_d", source="vdd", body="vdd") }}
* M10: diode from vz down to rep
{{ kit.mos(devices.M10, models.M10, name=t ~ "m10", drain=t ~ "vz", gate=t ~ "vz", source=t ~ "rep", body="0") }}
* M11: PMOS diode at rep
{{ kit.mos(devices.M11, models.M11, name=t ~ "m11", drain=t ~ "rep", gate=t ~ "rep", source="vdd", body="vdd") }}
* M9: gate on M8's diode, sinks M11's and M12's current
{{ kit.mos(devices.M9, models.M9, name=t ~ "m9", drain=t ~ "rep", gate=t ~ "m8_d", source="0", body="0") }}
* Mz: drain and source on M6's servoed gate, the first stage's output, so VDS = 0
{{ kit.mos(devices.MZ, models.MZ, name=t ~ "mz", drain=t ~ "m6_g", gate=t ~ "vz", source=t ~ "m6_g", body="0") }}
{% endfor %}
.control
op
{% for set in sets -%}
{% for name in devices -%}
{{ lookup.figures(set.name ~ "_" ~ name | lower, models[name], figures) }}
{%- endfor %}
{% for node, net in (("rep", "rep"), ("vz", "vz"), ("first", "m6_g")) -%}
let {{ set.name }}_v_{{ node }} = v({{ set.name }}_{{ net }})
print {{ set.name }}_v_{{ node }}
{% endfor -%}
{%- endfor %}
{% for name in bins -%}
{{ lookup.bin(sets[0].name ~ "_" ~ name | lower, models[name]) }}
{% endfor -%}
.endc
.end
