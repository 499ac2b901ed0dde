* ft: fT of the RF cell at output 0, biased by the generator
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

.control
set num_threads=1
op
let id = i(vd0)*1e3
echo "id_ma = $&id"

* wrs2p keeps 7 digits, and S11 is too close to 1 below 10 MHz
sp dec 20 10meg 200g
wrs2p ft.s2p
.endc
.end
