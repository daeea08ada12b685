.subckt needlerx A B RO RE_N VCC GND
xenable RE_N SB OE NBIAS PBIAS VCC GND enable
xatten A B XP XN VCC GND SB atten
xbias VCC GND NBIAS PBIAS SB bias
xpreamp XP XN OP ON NBIAS PBIAS VCC GND SB CO preamp
xgain OP ON GP GN NBIAS VCC GND gain
xcomp GP GN CO NBIAS PBIAS VCC GND SB comp
xobuf CO RO VCC GND OE obuf

* wire loads between blocks, estimated from the floorplan
cwxp XP GND 25f
cwxn XN GND 25f
cwop OP GND 15f
cwon ON GND 15f
cwgp GP GND 15f
cwgn GN GND 15f
cwco CO GND 10f
cwnb NBIAS GND 40f
cwpb PBIAS GND 40f
cwro RO GND 50f
cwsb SB GND 60f ; to every block
cwoe OE GND 10f
cwre RE_N GND 10f
.ends
