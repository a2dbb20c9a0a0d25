{% import "benches/measures.j2" as measure -%}
* crossing: the loop measure on a made-up loop gain with a known unity crossing
Vin in 0 dc 0 ac 1
{% if order == "rising_first" -%}
* A0 s/wz / (1 + s/wz) / (1 + s/wp1) / (1 + s/wp2), as in integrate mode
Chigh in high {{ c }}
Rhigh high 0 {{ r_zero }}
Egain gained 0 high 0 {{ gain }}
Rlow1 gained low1 1k
Clow1 low1 0 {{ c_pole1 }}
Ebuffer buffered 0 low1 0 1
Rlow2 buffered loop 1k
Clow2 loop 0 {{ c_pole2 }}
{%- else -%}
* A0 / (1 + s/wp) + A0 (s/wh) / (1 + s/wh): falls through 0 dB, then rises again
Rlow in low 1k
Clow low 0 {{ c_pole1 }}
Chigh in high {{ c }}
Rhigh high 0 {{ r_zero }}
Elow sum1 0 low 0 {{ gain }}
Ehigh loop sum1 high 0 {{ gain }}
{%- endif %}
.control
ac dec 40 0.1 1e9
let loop = v(loop)
{% if measure_name == "last" -%}
{{ measure.last_crossing("loop", "") }}
{%- else -%}
{{ measure.falling_crossing("loop") }}
{%- endif %}
.endc
.end
