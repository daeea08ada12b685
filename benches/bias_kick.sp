needlerx reference start-up from its zero-current state: nbias held at gnd with vcc up, then let go
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp

vcc vcc 0 {vdd}
xbias vcc 0 nbias pbias 0 bias

* a kit device holds nbias at gnd until 20 us; only the start-up leg can then start the core,
* as on a supply ramp too slow for its displacement currents
vhold hold 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
xhold nbias hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* the channel's consumers of nbias and pbias
vic ic 0 2.6
xpre ic ic op on nbias pbias vcc 0 0 vcc preamp
xgain op on gp gn nbias vcc 0 gain
xcmp gp gn co nbias pbias vcc 0 0 comp
xbuf co ro vcc 0 vcc obuf
cload ro 0 15p

* a copy of the nbias reference device
bgate gate 0 v = v(nbias)
vmon mon 0 2
xcopy mon gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* no figure here needs the configuration's reltol of 1e-4 (doc/notes.md)
.options reltol=1e-3
.tran 200n 60u

.control
run
let iref = -i(vmon)
let final = iref[length(iref) - 1]
meas tran iheld find iref at=19u
let iref_ua = final*1e6
let iheld_ua = iheld*1e6
echo "iref_ua = $&iref_ua"
echo "iheld_ua = $&iheld_ua"
quit
.endc
.end
