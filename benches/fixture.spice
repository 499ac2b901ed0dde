* Bench fixture: the generator with every output loaded

* Leaf blocks. signoff drops those that it supplies itself (schematic or
* extracted), so a configuration that draws one block still finds the rest.
.include $ROOT/cells/bmcore.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/mirror.spice
.include $ROOT/cells/bias_tap.spice
.include $ROOT/cells/paddock_bias.spice

* One output: probe, bias_tap, RF cell and its cascode. The drain probe
* vd and the output probe vin are read as v.xdut.xlN.vd#branch and
* v.xdut.xlN.vin#branch; vsig sits in series with the RF gate.
.subckt rf_load iout vcas vrf vss acg=0
vin iout tap dc 0
xtap tap rfg vss bias_tap
vsig rfgate rfg dc 0 ac {acg}
vd vrf rfd dc 0
xcas rfd vcas rfx vss sg13_lv_nmos w=48u l=0.13u ng=24
xrf  rfx rfgate vss vss sg13_lv_nmos w=48u l=0.13u ng=24
.ends rf_load

* Generator, four loads and a second gate string for Rref. The string is
* held at its own operating common mode (0.75 V top, 0.55 V bottom), and
* Rref = RS / (6 k) with k = 30 at the default code.
.subckt dut vdd vss vcas vrf trim0 trim1 trim2 en acg=0
ren en enable 1k
xbias vdd vss vcas trim0 trim1 trim2 enable iout0 iout1 iout2 iout3 paddock_bias
xl0 iout0 vcas vrf vss rf_load acg={acg}
xl1 iout1 vcas vrf vss rf_load acg={acg}
xl2 iout2 vcas vrf vss rf_load acg={acg}
xl3 iout3 vcas vrf vss rf_load acg={acg}
xstr rtop rg2 rvc rg1 rbot vss reference_string
vrtop rtop vss dc 0.75
vrbot rbot vss dc 0.55
.ends dut

* Reference string for Rref, unit for unit the replica's drawn string. It
* lives here because the replica's extracted netlist is flat and keeps no
* subcircuit of its own.
.subckt reference_string top g2 vc g1 bot vss
xo2  top g2  vss rppd w=2u l=5.80u
xu21 g2  u21 vss rppd w=2u l=13.88u
xu22 u21 u22 vss rppd w=2u l=13.88u
xu23 u22 u23 vss rppd w=2u l=13.88u
xu24 u23 u24 vss rppd w=2u l=13.88u
xu25 u24 vc  vss rppd w=2u l=13.88u
xu11 vc  u11 vss rppd w=2u l=13.88u
xu12 u11 u12 vss rppd w=2u l=13.88u
xu13 u12 u13 vss rppd w=2u l=13.88u
xu14 u13 u14 vss rppd w=2u l=13.88u
xu15 u14 g1  vss rppd w=2u l=13.88u
xo1  g1  bot vss rppd w=2u l=5.80u
.ends reference_string
