output buffer alone into 15 pf: edges, delays and current at 10 mbps
.include ip/obuf.sp
.param vdd=5.0
.param bit=100n

vcc vcc 0 {vdd}
* 10 mbps alternating, edge as from the comparator's output inverter
vin src 0 pulse(0 {vdd} 20n 2n 2n {bit-2n} {2*bit})
rsrc src co 4k
cco co 0 5f
xdut co ro vcc 0 vcc obuf
cload ro 0 15p

.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}
.csparam vmid={0.5*vdd}
.csparam tstart={2*bit}
.csparam tstop={10*bit}

.control
save v(co) v(ro) i(vcc)
tran 0.2n 1020n
meas tran rise_s trig v(ro) val=$&vlow rise=3 targ v(ro) val=$&vhigh rise=3
meas tran fall_s trig v(ro) val=$&vhigh fall=3 targ v(ro) val=$&vlow fall=3
meas tran plh_s trig v(co) val=$&vmid rise=3 targ v(ro) val=$&vmid rise=3
meas tran phl_s trig v(co) val=$&vmid fall=3 targ v(ro) val=$&vmid fall=3
meas tran isupply avg i(vcc) from=$&tstart to=$&tstop
let tr = rise_s*1e9
let tf = fall_s*1e9
let tplh = plh_s*1e9
let tphl = phl_s*1e9
let tpd = max(plh_s, phl_s)*1e9
let iavg = -isupply*1e3
echo "tr_ns = $&tr"
echo "tf_ns = $&tf"
echo "tplh_ns = $&tplh"
echo "tphl_ns = $&tphl"
echo "tpd_ns = $&tpd"
echo "i_avg_ma = $&iavg"
quit
.endc
.end
