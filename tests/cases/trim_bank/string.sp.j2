{% import "benches/trim.j2" as trim_bank -%}
* trim string: resistance from vin to every tap, read at the tap nodes with the last tap closed
{{ header }}
{{ bank }}
Vss vss 0 0
{{ trim_bank.drivers(trim) }}
Vin vin 0 0.1
Vsum sum 0 0
{{ trim_bank.bank("bank", "vin", "sum", trim) }}

.control
op
let current = -i(vin)
{% for line in trim.lines -%}
let tap{{ loop.index0 }}_ohms = (v(vin)-v(xbank.tap{{ loop.index0 }}))/current
echo "tap{{ loop.index0 }}_ohms = $&tap{{ loop.index0 }}_ohms"
{% endfor -%}
echo "trim_code = $&code"
.endc
.end
