* one receiver with one pin at +12 v or -7 v and the other at 0 v, an ammeter in each pin
.subckt pins PIN_A PIN_B RE_N VCC
xdut A B RO RE_N VCC 0 needlerx
vpa PIN_A A 0
vpb PIN_B B 0
cro RO 0 15p
.ends
