{% import "benches/measures.j2" as measure -%}
* pole chain: a gain and equal buffered RC poles, whose crossing and phase are known in closed form
Vin in 0 dc 0 ac 1
Egain stage0 0 in 0 {{ gain }}
{% for index in range(poles) -%}
R{{ index }} stage{{ index }} pole{{ index }} 1k
C{{ index }} pole{{ index }} 0 {{ c_pole }}
Ebuffer{{ index }} stage{{ index + 1 }} 0 pole{{ index }} 0 1
{% endfor -%}
.control
ac dec {{ points }} 1 1e9
let loop = v(stage{{ poles }})
{% if measure_name == "last" -%}
{{ measure.last_crossing("loop", "") }}
{%- else -%}
{{ measure.falling_crossing("loop") }}
{%- endif %}
.endc
.end
