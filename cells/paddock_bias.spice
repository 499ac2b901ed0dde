* paddock_bias: gm-servo bias generator, top level

.subckt paddock_bias vdd vss vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3
xcore vdd vss trim0 trim1 trim2 en stop sbot inj iota pd bmcore
xrep  vdd vss vcas vc vc stop sbot inj d1 d2 g1 replica
xamp  vdd vss d1 d2 gate iota vcas g1 en ota
xdist vdd vss gate vc iout0 iout1 iout2 iout3 pd mirror

* Wire loads between blocks
xw1 d1   vss cparasitic c=15f
xw2 d2   vss cparasitic c=15f
xw3 gate vdd cparasitic c=30f
xw4 vc   vss cparasitic c=20f
xw5 inj  vss cparasitic c=15f
xw6 stop vss cparasitic c=10f
xw7 sbot vss cparasitic c=10f
.ends paddock_bias
