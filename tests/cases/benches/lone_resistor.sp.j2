{% import "benches/measures.j2" as measure -%}
* lone_resistor: one res_xhigh_po from a source into a grounded ammeter, its noise read as the noise bench reads R1
{{ header }}
Vin in 0 dc 0 ac 1
XR in sense 0 sky130_fd_pr__res_xhigh_po_0p69 L={{ "%g" | format(length) }} m=1
Vsense sense 0 0
Hout out 0 vsense 1
Btemperature kelvin 0 V=temper+273.15
.control
{{ measure.resistor_value("lone", "vin", "kelvin") }}
echo "lone_ohms = $lone_ohms"
noise v(out) vin dec 40 {{ band[0] }} {{ band[1] }}
{{ measure.band_noise("vin_rms_v", ["lone"], band[0], band[1]) }}
.endc
.end
