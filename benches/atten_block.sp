attenuator alone, loaded by the preamplifier: vm, droop, quiescent current, ratio and time constant
.include ip/atten.sp
.include ip/preamp.sp
.param vdd=5.0

* preamp bias as the bias block hands it over, 10 ua each side
vccp vccp 0 {vdd}
xmpb pbias pbias vccp vccp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
ipb pbias 0 10u
xmnb nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
inb vccp nbias 10u

* bus open, for the quiescent figures
vcc1 vcc1 0 {vdd}
x1 a1 b1 xp1 xn1 vcc1 0 0 atten
xpre1 xp1 xn1 op1 on1 nbias pbias vccp 0 0 vccp preamp

* bus driven through 27 ohm a side: 0 V, both at +12 V, both at -7 V,
* each pin alone at +12 V and -7 V, then A - B stepped from -2 V to +2 V at 0 V
vcc2 vcc2 0 {vdd}
va va 0 pwl(0 0 2u 0 2.1u 12 4u 12 4.1u -7 6u -7 6.1u 12 8u 12 8.1u -7 10u -7 10.1u -1 12u -1 12.0001u 1 14u 1)
vb vb 0 pwl(0 0 2u 0 2.1u 12 4u 12 4.1u -7 6u -7 6.1u 0 10.1u 0 10.2u 1 12u 1 12.0001u -1 14u -1)
rsa va a2 27
rsb vb b2 27
x2 a2 b2 xp2 xn2 vcc2 0 0 atten
xpre2 xp2 xn2 op2 on2 nbias pbias vccp 0 0 vccp preamp

* 1.4 mA forced through both pins into vm, then out of it
vcc3 vcc3 0 {vdd}
ia3 0 a3 pwl(0 0 2u 0 2.1u 0.7m 4u 0.7m 4.1u -0.7m 6u -0.7m)
ib3 0 b3 pwl(0 0 2u 0 2.1u 0.7m 4u 0.7m 4.1u -0.7m 6u -0.7m)
x3 a3 b3 xp3 xn3 vcc3 0 0 atten
xpre3 xp3 xn3 op3 on3 nbias pbias vccp 0 0 vccp preamp

* gain stage input and wire
cop1 op1 0 100f
con1 on1 0 100f
cop2 op2 0 100f
con2 on2 0 100f
cop3 op3 0 100f
con3 on3 0 100f

.tran 2n 14u

.control
run

* quiescent, bus open
let icc1 = -i(vcc1)
meas tran iq_a avg icc1 from=1.5u to=1.9u
meas tran vm_v find v(x1.vm) at=1.9u

* both pins at +12 V, then at -7 V, then each pin alone
meas tran vm_bus12_v find v(x2.vm) at=3.9u
meas tran vm_busm7_v find v(x2.vm) at=5.9u
meas tran xp_cm_12v_v find v(xp2) at=3.9u
meas tran xp_cm_m7v_v find v(xp2) at=5.9u
let ipins = i(va) + i(vb)
meas tran ivm_bus12_a find ipins at=3.9u
meas tran ivm_busm7_a find ipins at=5.9u
meas tran ia_12v_a find i(va) at=7.9u
let vr1r2 = v(a2) - v(x2.vm)
meas tran vr_12v_v find vr1r2 at=7.9u
meas tran ia_m7v_a find i(va) at=9.9u

* forced 1.4 mA
meas tran vm_force0_v find v(x3.vm) at=1.9u
meas tran vm_forcein_v find v(x3.vm) at=3.9u
meas tran vm_forceout_v find v(x3.vm) at=5.9u

* divider ratio and the step into the preamp
let vd = v(xp2) - v(xn2)
let vab = v(a2) - v(b2)
meas tran xd_lo_v find vd at=11.9u
meas tran xd_hi_v find vd at=13.9u
meas tran xd_12v_v find vd at=3.9u
meas tran xd_m7v_v find vd at=5.9u
meas tran ab_lo_v find vab at=11.9u
meas tran ab_hi_v find vab at=13.9u
* just after the step: 2 ns on, the pin edge and the untapped strip nodes have settled (0.5 ns)
* and the r-c recovery of a wrong grading (about 10 ns) has hardly begun
meas tran xd_hf_v find vd at=12.002u
meas tran ab_hf_v find vab at=12.002u
let lev10 = 0.9 * xd_lo_v + 0.1 * xd_hi_v
let lev90 = 0.1 * xd_lo_v + 0.9 * xd_hi_v
meas tran t10_s when vd=$&lev10 rise=1 from=11.9u
meas tran t90_s when vd=$&lev90 rise=1 from=11.9u

* figures
let iq = 1e6 * iq_a
let src = vm_v - vm_busm7_v
let snk = vm_bus12_v - vm_v
let src14 = vm_force0_v - vm_forceout_v
let snk14 = vm_forcein_v - vm_force0_v
let isrc = 1e3 * ivm_busm7_a
let isnk = -1e3 * ivm_bus12_a
let k = (xd_hi_v - xd_lo_v) / (ab_hi_v - ab_lo_v)
let tau = (t90_s - t10_s) / 2.2 * 1e9
let hf = (xd_hf_v - xd_lo_v) / (ab_hf_v - ab_lo_v) / k
let xd12 = 1e3 * xd_12v_v
let xdm7 = 1e3 * xd_m7v_v
let i12 = -1e3 * ia_12v_a
let im7 = -1e3 * ia_m7v_a
let rin = -1e-3 * vr_12v_v / ia_12v_a
echo "iq_ua = $&iq"
echo "vm_droop_src_v = $&src"
echo "vm_droop_sink_v = $&snk"
echo "ivm_src_ma = $&isrc"
echo "ivm_sink_ma = $&isnk"
echo "vm_droop_src_1m4_v = $&src14"
echo "vm_droop_sink_1m4_v = $&snk14"
echo "k_ratio = $&k"
echo "tau_ns = $&tau"
echo "hf_to_dc_gain = $&hf"
echo "xd_12v_mv = $&xd12"
echo "xd_m7v_mv = $&xdm7"
echo "r_in_kohm = $&rin"
echo "i_12v_ma = $&i12"
echo "i_m7v_ma = $&im7"
.endc
.end
