* Bench fixture: the generator with every output loaded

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
.subckt dut vdd vss vcas vrf trim0 trim1 trim2 acg=0
xbias vdd vss vcas trim0 trim1 trim2 iout0 iout1 iout2 iout3 paddock_bias
xl0 iout0 vcas vrf vss rf_load acg={acg}
xl1 iout1 vcas vrf vss rf_load acg={acg}
xl2 iout2 vcas vrf vss rf_load acg={acg}
xl3 iout3 vcas vrf vss rf_load acg={acg}
xstr rtop rg2 rvc rg1 rbot vss replica_string
vrtop rtop vss dc 0.75
vrbot rbot vss dc 0.55
.ends dut
