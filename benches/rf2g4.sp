* rf2g4: RF cell gain at 2.4 GHz through a 50 Ohm source, bias_tap in place
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xbias vdd 0 vcas vdd vdd 0 vdd iout0 iout1 iout2 iout3 paddock_bias
xl1 iout1 vcas vrf 0 rf_load acg=1
xl2 iout2 vcas vrf 0 rf_load
xl3 iout3 vcas vrf 0 rf_load

* output 0 driven from a 50 Ohm source through a 5 pF coupling cap
xtap iout0 rfg 0 bias_tap
xcas rfd vcas rfx 0 sg13_lv_nmos w=48u l=0.13u ng=24
xrf  rfx rfg 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
vd0 vrf rfd dc 0
vsrc src 0 dc 0 ac 1
rsrc src srcr 50
xcc srcr rfg cap_cmim w=58u l=58u

* the hints of benches/nodesets.spice, for this bench's own instances
.nodeset v(xbias.xcore.pg)={vdd-0.45} v(xbias.xcore.ng)=0.34
.nodeset v(xbias.xcore.pc)={vdd-0.80} v(xbias.xcore.nc)=0.60
.nodeset v(xbias.xcore.boost)=0.55 v(xbias.xcore.nd)=0.33
.nodeset v(xbias.xcore.sg)={vdd-0.36} v(xbias.xcore.rd)=0.73
.nodeset v(xbias.gate)={vdd-0.44} v(xbias.vc)=0.64
.nodeset v(xbias.d1)={vdd-0.10} v(xbias.d2)={vdd-0.13}
.nodeset v(xbias.inj)=0.36 v(xbias.g1)=0.56
.nodeset v(xbias.sbot)=0.56 v(xbias.stop)=0.72 v(xbias.iota)=0.36

.control
set num_threads=1
op
ac lin 1 100k 100k
let gm_lf = abs(v.xl1.vd#branch)
ac lin 1 2.4g 2.4g
let gain = abs(i(vd0))
let ratio = gain/ac1.gm_lf
echo "gain_ratio = $&ratio"
.endc
.end
