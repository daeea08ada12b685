* driver, 4 m of cat5e and the receiver, terminated in 120 ohm at its pins, ro into 15 pf
* vod 2.185 gives +-1.5 v at the pins, 0.29 gives +-200 mv
.param vod=2.185
vcc vcc 0 {vdd}
xdrv data enable y z rs485_driver vcm={vcm} vod={vod}
xcable y z a b cat5e_4m
rterm a b 120
xdut a b ro ren vcc 0 needlerx
rren ren 0 1k
cload ro 0 15p
