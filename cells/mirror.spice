* mirror: PC and four cascoded outputs on the servo gate line

.subckt mirror vdd vss gate pc iout0 iout1 iout2 iout3 pw=60u pl=0.5u cw=60u cl=0.25u
* PC feeds MC (4 fingers), each output a bias_tap diode (2 fingers), so
* PC is two output units. 5 um fingers; l=0.5u for matching and output
* resistance, gm/Id near 10 at 100 uA to keep the supply gain low.
xpc  spc  gate vdd vdd sg13_lv_pmos w={2*pw} l={pl} ng=24
xpo0 s0   gate vdd vdd sg13_lv_pmos w={pw} l={pl} ng=12
xpo1 s1   gate vdd vdd sg13_lv_pmos w={pw} l={pl} ng=12
xpo2 s2   gate vdd vdd sg13_lv_pmos w={pw} l={pl} ng=12
xpo3 s3   gate vdd vdd sg13_lv_pmos w={pw} l={pl} ng=12

* Cascodes, short l: the stack has only 0.36 V at ss_cold
xcc  pc    cas spc vdd sg13_lv_pmos w={2*cw} l={cl} ng=24
xco0 iout0 cas s0  vdd sg13_lv_pmos w={cw} l={cl} ng=12
xco1 iout1 cas s1  vdd sg13_lv_pmos w={cw} l={cl} ng=12
xco2 iout2 cas s2  vdd sg13_lv_pmos w={cw} l={cl} ng=12
xco3 iout3 cas s3  vdd sg13_lv_pmos w={cw} l={cl} ng=12

* Cascode bias: a sixth of an output unit, folded down through an NMOS
* mirror into a narrow diode, so that the cascode gate sits about
* 0.15 V plus one cascode Vsg below vdd at every corner
xpb  nb   gate vdd vdd sg13_lv_pmos w={pw/6} l={pl} ng=2
xnb1 nb   nb   vss vss sg13_lv_nmos w=2u l=1u ng=1
xnb2 cas  nb   vss vss sg13_lv_nmos w=2u l=1u ng=1
xpd  cas  cas  vdd vdd sg13_lv_pmos w=1u l={cl} ng=1

* Wire loads
xw0 gate vss cparasitic c=20f
xw1 cas vss cparasitic c=10f
.ends mirror
