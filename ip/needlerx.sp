.subckt needlerx A B RO VCC GND
xatten A B XP XN VCC GND atten
xbias VCC GND NBIAS PBIAS bias
xpreamp XP XN OP ON NBIAS PBIAS VCC GND preamp
xgain OP ON GP GN NBIAS VCC GND gain
xcomp GP GN CO NBIAS PBIAS VCC GND comp
xobuf CO RO VCC GND obuf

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
.ends
