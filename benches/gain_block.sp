gain stage alone, loaded by the comparator: differential gain at the preamplifier's output common mode
.include ip/gain.sp
.include ip/comp.sp
.param vdd=5.0 cmdrop=0.41

vcc vcc 0 {vdd}
vmeas vcc vg 0

* nbias from a copy of the bias's reference device at 10 ua, as the bias hands it over
iref vcc nbias 10u
xref nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=0.82 as=0.82 pd=4.41 ps=4.41

vd d 0 0
bip ip 0 v={vdd-cmdrop}+0.5*v(d)
bin in 0 v={vdd-cmdrop}-0.5*v(d)
xdut ip in op on nbias vg 0 gain
xcmp op on co nbias vcc vcc 0 0 comp

.control
dc vd -0.02 0.02 0.0005
let od = v(op) - v(on)
meas dc x0 when od=0
let gd = deriv(od)
meas dc gain find gd when od=0
let cm = (v(op) + v(on))/2
meas dc cmout find cm when od=0
meas dc itail find i(vmeas) when od=0
meas dc vsupply find v(vcc) at=0
let offset_mv = x0*1e3
let out_cm_below_vcc_v = vsupply - cmout
let itail_ua = itail*1e6
print gain offset_mv out_cm_below_vcc_v itail_ua
quit
.endc
.end
