* replica: cascoded replica pair, centre diode MC, loads and gate string

.subckt replica vdd vss vcas vc mc stop sbot inj d1 d2 g1
* Gate string, top to bottom: stop, g2, vc, g1, sbot. The inner units
* (g2 to g1) carry the gate step dV = IB * Rinner; the outer units only scale
* the whole string, which is the Rref resistor (Rref = RS / (6 k)). The
* benches' reference string repeats it unit for unit.
xo2  stop g2  vss rppd w=2u l=5.80u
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
xo1  g1  sbot vss rppd w=2u l=5.80u

* Loads, 2 kOhm. The drop of 0.2 to 0.3 V stays inside the OTA's input
* range and keeps both cascodes saturated, and against 1 kOhm it halves
* what the OTA's offset and the loads' own mismatch do to dI.
xrl1 vdd d1 vss rppd w=2u l=15.3u
xrl2 vdd d2 vss rppd w=2u l=15.3u

* Cascodes on vcas, 2 single fingers each. With the longer string I1 is
* a smaller share of the RF current, so the fingers are 1.5 um wide to run
* near the RF cascode's density and hold the pair near the RF cell's Vds.
* That share still falls at hot corners, so the width centres the spread.
* k*IB enters at inj, between M2 and its cascode, so both cascodes carry I1
* at balance and the pair shares one Vds.
xc1a d1 vcas x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc1b d1 vcas x1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc2a d2 vcas inj vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xc2b d2 vcas inj vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Pair, one sixth of the RF cell each, as single fingers so that the
* kit draws mismatch per finger as it will per drawn device
xm1a x1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm1b x1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm1c x1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm1d x1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2a inj g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2b inj g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2c inj g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm2d inj g2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* MC, diode of 4 fingers: same density as each bias_tap diode (2 fingers
* at half the current), so every RF gate sees vc. mc and vc are joined at
* the top level; the loop bench breaks the servo loop between them.
xmca mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcb mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcc mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcd mc mc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends replica
