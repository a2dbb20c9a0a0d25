{% import "devices.j2" as kit -%}
* Mz alone at its looked-up gate and source, the drain a small step above and below the source
{{ header }}
Vgate gate 0 {{ "%.10g" | format(gate) }}
Vsource source 0 {{ "%.10g" | format(source) }}
Vabove above source {{ "%g" | format(step) }}
Vbelow below source {{ "%g" | format(-step) }}
{{ kit.mos(device, model, name="above", drain="above", gate="gate", source="source", body="0") }}
{{ kit.mos(device, model, name="below", drain="below", gate="gate", source="source", body="0") }}
.control
op
let step_ohms = {{ "%g" | format(2 * step) }}/(i(Vbelow) - i(Vabove))
print step_ohms
.endc
.end
