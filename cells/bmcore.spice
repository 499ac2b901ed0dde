* bmcore: beta-multiplier current core, start-up and trimmed PMOS bank
.subckt bmcore vdd vss trim0 trim1 trim2 stop sbot inj iota

* Every PMOS finger is 8u/2u at about IB/5 and has its own 2u source switch
* with its gate at vss (or at a trim inverter), so the switch drop is the
* same in every branch and the bank ratios are set by finger counts alone.
* The PMOS cascodes (8u/1u fingers) share the line pc, which the resistor
* in the PMOS diode branch places about 0.16 V below pg. The wide mirror
* fingers run nearer weak inversion, so the stop output at 0.75 V keeps
* both of its devices saturated down to 1.08 V when hot.

* core, NMOS diode branch
xswa  sa   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpa   pa   pg   sa   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpac  ng   pc   pa   vdd  sg13_lv_pmos w=40u l=1u ng=5
xna   ng   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5

* core, PMOS diode branch
* The NMOS pair runs in weak inversion, so IB*R follows the thermal voltage
* and IB tracks the overdrive of the replica.
xswb  sb   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpb   pb   pg   sb   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpbc  pg   pc   pb   vdd  sg13_lv_pmos w=40u l=1u ng=5
xrpc  pg   pc   vss  rppd w=1u l=64u
xnbc  pc   boost nd  vss  sg13_lv_nmos w=80u l=2u ng=20
xnb   nd   ng   nr   vss  sg13_lv_nmos w=80u l=2u ng=20
xrset nr   vss  vss  rppd w=2u l=43.5u

* 4x device drain regulation
* The cascode drain pc follows the supply, and a plain cascode at these
* currents gains only 25 to 40, so nd moved 8 to 23 mV over 1.08 to 1.32 V
* and DIBL on the 4x device raised IB by up to 1.4 %. xboost, one finger
* of the diode's size at the diode's current density, senses nd and drives
* the cascode gate, so nd is held at about ng (a regulated cascode). Its
* load has no source switch, since its current only sets nd.
xpl   pl   pg   vdd  vdd  sg13_lv_pmos w=8u l=2u ng=1
xplc  boost pc  pl   vdd  sg13_lv_pmos w=8u l=1u ng=1
xboost boost nd vss  vss  sg13_lv_nmos w=4u l=2u ng=1

* NMOS cascode bias
* A one-finger replica of the diode under a one-finger cascode diode, at the
* same current density, puts nc at Vgs(diode) + Vgs(cascode), so sbot's
* mirror finger sees exactly the diode's Vds at every corner.
xswc  sc   vss  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xpcb  pcb  pg   sc   vdd  sg13_lv_pmos w=8u l=2u ng=1
xpcbc nc   pc   pcb  vdd  sg13_lv_pmos w=8u l=1u ng=1
xncy  nc   nc   ny   vss  sg13_lv_nmos w=4u l=2u ng=1
xncx  ny   ny   vss  vss  sg13_lv_nmos w=4u l=2u ng=1

* start-up
* The long pull-up holds su high only while the diode line is dead. Once ng
* conducts, the sense device wins and su sits a few mV above vss.
xsup  su   vss  vdd  vdd  sg13_lv_pmos w=0.3u l=20u ng=1
xsen  su   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xkick pg   su   vss  vss  sg13_lv_nmos w=0.3u l=4u ng=1

* stop and iota
xsws  ss   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xps   ps   pg   ss   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpsc  stop pc   ps   vdd  sg13_lv_pmos w=40u l=1u ng=5
xswi  si   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpi   pi   pg   si   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpic  iota pc   pi   vdd  sg13_lv_pmos w=40u l=1u ng=5

* sbot
xnsb  nb   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xnsbc sbot nc   nb   vss  sg13_lv_nmos w=20u l=2u ng=5

* injection, fixed 22 units of 6 fingers
xsw0  s0   vss  vdd  vdd  sg13_lv_pmos w=264u l=0.13u ng=132
xp0   p0   pg   s0   vdd  sg13_lv_pmos w=1056u l=2u ng=132
xpc0  inj  pc   p0   vdd  sg13_lv_pmos w=1056u l=1u ng=132

* injection trim, 1, 2 and 4 units
xinv1 t1n  trim0 vdd vss bmcore_inverter
xsw1  s1   t1n  vdd  vdd  sg13_lv_pmos w=12u l=0.13u ng=6
xp1   p1   pg   s1   vdd  sg13_lv_pmos w=48u l=2u ng=6
xpc1  inj  pc   p1   vdd  sg13_lv_pmos w=48u l=1u ng=6

xinv2 t2n  trim1 vdd vss bmcore_inverter
xsw2  s2   t2n  vdd  vdd  sg13_lv_pmos w=24u l=0.13u ng=12
xp2   p2   pg   s2   vdd  sg13_lv_pmos w=96u l=2u ng=12
xpc2  inj  pc   p2   vdd  sg13_lv_pmos w=96u l=1u ng=12

xinv4 t4n  trim2 vdd vss bmcore_inverter
xsw4  s4   t4n  vdd  vdd  sg13_lv_pmos w=48u l=0.13u ng=24
xp4   p4   pg   s4   vdd  sg13_lv_pmos w=192u l=2u ng=24
xpc4  inj  pc   p4   vdd  sg13_lv_pmos w=192u l=1u ng=24

* cascode line decoupling
* When the servo leaves its zero state, inj falls from vdd to about 0.4 V
* and the bank's cascode gates pull pc down to about 0.1 V for 0.2 us. The
* capacitor softens that step (pc stays above 0.13 V), which ngspice needs
* to get through the release from a high gate line at ff_hot.
xcpc  pc   vdd  cap_cmim w=20u l=20u

* wire loads
* The gate-line loads are tied to vdd so that the lines ride the supply.
xwpg  pg   vdd  cparasitic c=20f
xwpc  pc   vdd  cparasitic c=20f
xwng  ng   vss  cparasitic c=10f
xwnc  nc   vss  cparasitic c=10f
.ends bmcore

* trim inverter
.subckt bmcore_inverter out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bmcore_inverter
