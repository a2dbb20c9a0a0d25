{% import "benches/measures.j2" as measure -%}
* falls twice: A/(1 + s/wp) + B (s/wh) / (1 + s/wh) / (1 + s/wq), which falls through unit gain,
* rises through it and falls through it again
Vin in 0 dc 0 ac 1
Rlow in low 1k
Clow low 0 {{ c_pole }}
Chigh in high {{ c_high }}
Rhigh high 0 1k
Ehigh gained 0 high 0 {{ gain_high }}
Rtop gained top 1k
Ctop top 0 {{ c_top }}
Elow sum1 0 low 0 {{ gain_low }}
Eloop loop sum1 top 0 1
.control
ac dec {{ points }} 1 1e10
let loop = v(loop)
{% if measure_name == "last" -%}
{{ measure.last_crossing("loop", "") }}
{%- else -%}
{{ measure.falling_crossing("loop") }}
{%- endif %}
.endc
.end
