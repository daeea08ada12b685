* rs-485 driver: ideal levels behind 27 ohm per side, 5 ns edges come from D
* D is the data (0 or 1 V), EN turns the outputs on (1 V) or to high impedance (0 V)
.subckt rs485_driver D EN Y Z vcm=0 vod=2.185
by yi 0 v = {vcm} + {vod}*(v(D) - 0.5)
bz zi 0 v = {vcm} - {vod}*(v(D) - 0.5)
boy 0 Y i = v(EN)*(v(yi) - v(Y))/27
boz 0 Z i = v(EN)*(v(zi) - v(Z))/27
cy Y 0 1p
cz Z 0 1p
.ends
