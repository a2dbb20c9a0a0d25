{% import "benches/measures.j2" as measure -%}
* tian: the probe around a made-up amplifier and divider with a known loop gain
Eamp inner 0 0 divided {{ gain }}
Rsource inner pole 1k
Cpole pole 0 1n
Rout pole driver 100
Vprobe loop driver dc 0 ac 0
Iprobe 0 loop dc 0 ac 0
Rtop loop divided 10k
Rbottom divided 0 10k
Rload loop 0 5k
.control
alter vprobe acmag=1
ac dec 10 1 1e7
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1 1e7
{{ measure.tian("measured", "ac1", "ac2", "vprobe", "loop") }}
let magnitude = mag(measured)
let phase = cph(measured)*180/pi
meas ac gain_at_1k find magnitude at=1e3
meas ac gain_at_1meg find magnitude at=1e6
meas ac phase_at_1meg find phase at=1e6
.endc
.end
