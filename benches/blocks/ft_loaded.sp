ft_loaded: fT of the RF cell at output 0 biased by the generator, at every corner
.include $ROOT/benches/fixture.spice
.csparam Rbase=50

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xbias vdd 0 vcas vdd vdd 0 iout0 iout1 iout2 iout3 paddock_bias
xl1 iout1 vcas vrf 0 rf_load
xl2 iout2 vcas vrf 0 rf_load
xl3 iout3 vcas vrf 0 rf_load

* output 0: bias_tap on the gate, ports through ideal bias-Ts
xtap iout0 rfg 0 bias_tap
xcas rfd vcas rfx 0 sg13_lv_nmos w=48u l=0.13u ng=24
xrf  rfx rfg 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
cgate port1 rfg 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vd0 vrf rfdl dc 0
ldrain rfdl rfd 100
cdrain port2 rfd 1
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

* The hints of benches/nodesets.spice on this bench's own instance. Without
* them the operating point at ss_cold falls back to a transient run.
.nodeset v(xbias.xcore.pg)={vdd-0.45} v(xbias.xcore.ng)=0.34
.nodeset v(xbias.xcore.pc)={vdd-0.60} v(xbias.xcore.nc)=0.60
.nodeset v(xbias.xcore.boost)=0.55 v(xbias.xcore.nd)=0.28
.nodeset v(xbias.gate)={vdd-0.52} v(xbias.vc)=0.65
.nodeset v(xbias.d1)={vdd-0.18} v(xbias.d2)={vdd-0.21}
.nodeset v(xbias.inj)=0.38 v(xbias.g1)=0.58
.nodeset v(xbias.sbot)=0.58 v(xbias.stop)=0.73 v(xbias.iota)=0.36

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
let id_ma = i(vd0)*1e3
echo "id_ma = $&id_ma"

* wrs2p keeps 7 digits, and S11 is too close to 1 below 10 MHz
sp dec 20 10meg 200g
wrs2p ft.s2p

* The extractor is named from the run folder, build/blocks/ft_loaded/CORNER.
shell python3 ../../../../measure/ft.py ft.s2p || echo "ft: error: extractor failed"
.endc
.end
