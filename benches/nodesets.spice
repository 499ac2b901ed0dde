* Starting point for the operating point of a generator instantiated as xdut

* At ss_cold Newton's method does not find the operating point from zero,
* and ngspice's transient fallback stops before the bias_tap filters have
* settled, so each RF gate sits 5 mV low. These hints are near the normal
* state at every corner. d1 is set above d2 and the core's diode line ng
* high, because hints on the other side of either fail at ss_cold.
.nodeset v(xdut.xbias.xcore.pg)={vdd-0.45} v(xdut.xbias.xcore.ng)=0.34
.nodeset v(xdut.xbias.xcore.pc)={vdd-0.80} v(xdut.xbias.xcore.nc)=0.60
.nodeset v(xdut.xbias.xcore.boost)=0.55 v(xdut.xbias.xcore.nd)=0.33
.nodeset v(xdut.xbias.xcore.sg)={vdd-0.36} v(xdut.xbias.xcore.rd)=0.73
.nodeset v(xdut.xbias.gate)={vdd-0.44} v(xdut.xbias.vc)=0.64
.nodeset v(xdut.xbias.d1)={vdd-0.10} v(xdut.xbias.d2)={vdd-0.13}
.nodeset v(xdut.xbias.inj)=0.36 v(xdut.xbias.g1)=0.56
.nodeset v(xdut.xbias.sbot)=0.56 v(xdut.xbias.stop)=0.72 v(xdut.xbias.iota)=0.36

* Nodes that sit near a rail at every corner: the power-down inverter, the
* core's start-up node and the servo's start-up and ceiling senses. Without
* them the fT bench's op fails at ff_cold and ff_hot with the OTA extracted.
.nodeset v(xdut.xbias.pd)=0 v(xdut.xbias.xcore.su)=0.003 v(xdut.xbias.xamp.sdet)=0.015
.nodeset v(xdut.xbias.xamp.sdetn)={vdd} v(xdut.xbias.xamp.csen)=0.04
