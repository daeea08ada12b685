needlerx start-up with the bus open
.include ip/atten.sp
.include ip/bias.sp
.include ip/preamp.sp
.include ip/gain.sp
.include ip/comp.sp
.include ip/obuf.sp
.include ip/enable.sp
.include ip/needlerx.sp

vcc vcc 0 pwl(0 0 10u {vdd})
ca a 0 2p
cb b 0 2p
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p

* ro counts as high above 90 % of vcc
bvalid valid 0 v = v(ro) - 0.9*v(vcc) - 1m

.tran 20n 30u

.control
run
meas tran t45 when v(vcc)=4.5 rise=1
meas tran valid_end find v(valid) at=30u
meas tran t_last when v(valid)=0 rise=last
if valid_end > 0
  let t_valid_us = (t_last - t45)*1e6
else
  let t_valid_us = (30u - t45)*1e6
end
echo "t_valid_us = $&t_valid_us"
quit
.endc
.end
