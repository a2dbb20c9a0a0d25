* the reset deck's larger residue, from two values set in its place
Rload node 0 1
Vnode node 0 0
.control
op
set high_residue = "{{ high }}"
set low_residue = "{{ low }}"
{{ lines }}
.endc
.end
