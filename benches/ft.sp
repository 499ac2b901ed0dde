* ft: fT of the RF cell at output 0, biased by the generator
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice
.csparam Rbase=50

* Generator, three loaded outputs and output 0's bias_tap and cell. It is
* instantiated as xdut with the generator as xbias, so the operating-point
* hints reach it.
.subckt ft_dut vdd vss vcas vrf rfg rfd
xbias vdd vss vcas vdd vdd vss vdd iout0 iout1 iout2 iout3 paddock_bias
xl1 iout1 vcas vrf vss rf_load
xl2 iout2 vcas vrf vss rf_load
xl3 iout3 vcas vrf vss rf_load
xtap iout0 rfg vss bias_tap
xcas rfd vcas rfx vss sg13_lv_nmos w=48u l=0.13u ng=24
xrf  rfx rfg vss vss sg13_lv_nmos w=48u l=0.13u ng=24
.ends ft_dut

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf rfg rfd ft_dut

* ports through ideal bias-Ts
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
