* start from 0 V: the supplies are up from t = 0 and every node of the bias,
* the amplifiers and the output starts at 0 V. The operating point holds these
* nodes there and lets the rest follow, so en_bias is low from t = 0 and the
* power-down switches then act as they would during a supply ramp.
.ic v(xdut.xcore.pbias1)=0 v(xdut.xcore.pbias2)=0
.ic v(xdut.xcore.xbias.pg)=0 v(xdut.xcore.xbias.nb)=0 v(xdut.xcore.xbias.nc)=0
.ic v(xdut.xcore.xbias.ps)=0 v(xdut.xcore.xbias.d1)=0 v(xdut.xcore.xbias.d2)=0
.ic v(xdut.xcore.xbias.vr)=0 v(xdut.xcore.xbias.r3)=0 v(xdut.xcore.xbias.r4)=0
.ic v(xdut.xcore.xbias.n3)=0 v(xdut.xcore.xbias.n4)=0
.ic v(xdut.xcore.xbias.dead)=0 v(xdut.xcore.xbias.alive)=0 v(xdut.xcore.xbias.kick)=0
.ic v(xdut.xcore.xa1.pg)=0 v(xdut.xcore.xa1.tail)=0 v(xdut.xcore.xa1.d1)=0 v(xdut.xcore.xa1.o1)=0
.ic v(xdut.xcore.xa2.pg)=0 v(xdut.xcore.xa2.tail)=0 v(xdut.xcore.xa2.d1)=0 v(xdut.xcore.xa2.o1)=0
.ic v(xdut.xcore.xa1.cz)=0 v(xdut.xcore.xa2.cz)=0
.ic v(xdut.xcore.v1)=0 v(xdut.xcore.tap)=0 v(xdut.xcore.sum)=0 v(vout)=0 v(sample)=0
