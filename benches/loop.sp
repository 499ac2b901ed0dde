* loop: servo loop gain by loop break between MC and the gate string
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}

* paddock_bias with the loop opened at vc: MC and PC drive mc, the
* string centre sits on vc, and vbreak carries the injected signal.
* Voltage injection is exact enough here, because MC's 1/gm (about
* 0.5 kOhm) is far below the string centre's load (gates only).
xcore vdd 0 vdd vdd 0 vdd stop sbot inj iota pd bmcore
xrep  vdd 0 vcas vc mc stop sbot inj d1 d2 g1 replica
xamp  vdd 0 d1 d2 gate iota vcas g1 vdd ota
xdist vdd 0 gate mc iout0 iout1 iout2 iout3 pd mirror
xw1 d1   0   cparasitic c=15f
xw2 d2   0   cparasitic c=15f
xw3 gate vdd cparasitic c=30f
xw4 vc   0   cparasitic c=20f
xw5 inj  0   cparasitic c=15f
xw6 stop 0   cparasitic c=10f
xw7 sbot 0   cparasitic c=10f
vbreak vc mc dc 0 ac 1
xl0 iout0 vcas vrf 0 rf_load
xl1 iout1 vcas vrf 0 rf_load
xl2 iout2 vcas vrf 0 rf_load
xl3 iout3 vcas vrf 0 rf_load

* the hints of benches/nodesets.spice, for this bench's own instances
.nodeset v(xcore.pg)={vdd-0.45} v(xcore.ng)=0.34
.nodeset v(xcore.pc)={vdd-0.80} v(xcore.nc)=0.60
.nodeset v(xcore.boost)=0.55 v(xcore.nd)=0.33
.nodeset v(xcore.sg)={vdd-0.36} v(xcore.rd)=0.73
.nodeset v(gate)={vdd-0.44} v(vc)=0.65
.nodeset v(d1)={vdd-0.18} v(d2)={vdd-0.21}
.nodeset v(inj)=0.38 v(g1)=0.58
.nodeset v(sbot)=0.58 v(stop)=0.73 v(iota)=0.36

.control
set num_threads=1
op
ac dec 40 10 1g
let loopgain = -v(mc)/v(vc)
let mag = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac f0db when mag=0 fall=1
meas ac ph0db find phase at=f0db
let pm = 180 + ph0db
let lf = real(loopgain[0])
let sign = lf/abs(lf)
let lfdb = mag[0]
let fc = f0db/1e6
echo "pm_deg = $&pm"
echo "loop_sign = $&sign"
echo "lf_gain_db = $&lfdb"
echo "crossover_mhz = $&fc"
.endc
.end
