{% import "benches/trim.j2" as trim_bank -%}
{% macro sources() -%}
* The integrator's output is held at vcm + out_offset by a source in series with each dc path
* from the output to the inverting input.
.param out_offset=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vreset reset 0 0

{{ trim_bank.drivers(trim) }}
{%- endmacro %}
{% macro integrator() -%}
* INTEGRATOR FROM ITS CELLS
* vin sits at vcm. The inductor across C1 only sets the operating point.
Ibias vdd bias {ibias}
Xamp vcm gate amp bias vdd vss ota
Vprobe out amp dc 0 ac 0
Iprobe 0 out dc 0 ac 0
Vprobegate gate sum dc 0 ac 0
Iprobegate 0 gate dc 0 ac 0
{{ trim_bank.bank("R1", "vcm", "sum", trim) }}
XC1 sum out sky130_fd_pr__cap_mim_m3_1 W={{ "%g" | format(c1.unit_w) }} L={{ "%g" | format(c1.unit_l) }} m={{ c1.units }}
Xreset out sum reset vss reset_switch
Lop out held 1e12
Vhold held sum dc {out_offset}

* LOAD: R2 and Rff1 to vcm, wiring
XR2 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1 out vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwire out 0 {{ "%g" | format(wiring_c) }}
{%- endmacro %}
{% macro unity_copy() -%}
* UNITY-FEEDBACK COPY FOR THE DC GAIN
* Same loads as the integrator sees at dc, where C1 is open and R1 hangs from the inverting
* input to vin through the closed tap.
Ibiascopy vdd biascopy {ibias}
Xcopy vcm fedin ampcopy biascopy vdd vss ota
Vprobecopy fed ampcopy dc 0 ac 0
Iprobecopy 0 fed dc 0 ac 0
Vholdcopy fedin fed dc {-out_offset}
{{ trim_bank.bank("R1copy", "vcm", "fedin", trim) }}
XR2copy fed vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(r2_length) }} m=1
XRff1copy fed vcm vss sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(rff1_length) }} m=1
Cwirecopy fed 0 {{ "%g" | format(wiring_c) }}
{%- endmacro %}
