Input pair gm against ibias at the slow corner
* Run with PDK_ROOT and PDK (sky130A) set: ngspice -b doc/studies/pair_gm_bias.spice

.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice ss
.temp 125

* The default reltol lets the swept drain current stray 0.03% from the source.
.option reltol=1e-5

* BIAS
.param vdd=1.62 vcm=0.81 vsg_mirror=1.07
vg gate 0 {vcm}
vd drain 0 {vdd-vsg_mirror}
itail tail 0 3u

* ONE SIDE OF THE PAIR
xm1 drain gate tail 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4

.control
set num_threads=1
save @m.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xm1.msky130_fd_pr__nfet_01v8[id] drain tail
dc itail 2.4u 3.6u 0.6u

* PROJECTION
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let current = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_over_id = gm / current
let vds = v(drain) - v(tail)
let ugf = 3.8e6 * gm / gm[1]
let sink = 14e-6 * "i-sweep" / 3e-6

set width=120
print current gm gm_over_id vds ugf sink
.endc

.end
