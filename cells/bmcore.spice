* bmcore: beta-multiplier current core, start-up and trimmed PMOS bank
.subckt bmcore vdd vss trim0 trim1 trim2 en stop sbot inj iota pd

* Every PMOS mirror finger is 8u/2u at about IB/5 and has its own 2u source
* switch with its gate at vss (or at a trim inverter), so the switch drop is
* the same in every branch and the bank ratios are set by finger counts
* alone. The PMOS diode is a plain diode. The cascodes (16u/1u fingers)
* share the line pc, which a stack of two diodes sets so that every
* cascoded mirror finger sits 40 to 120 mV below the diode's own Vsd.

* core, NMOS diode branch
xswa  sa   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpa   pa   pg   sa   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpac  ng   pc   pa   vdd  sg13_lv_pmos w=80u l=1u ng=5
xna   ng   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5

* core, PMOS diode branch
* The NMOS pair runs in weak inversion, so IB*R follows the thermal voltage
* and IB tracks the overdrive of the replica.
xswb  sb   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpb   pg   pg   sb   vdd  sg13_lv_pmos w=40u l=2u ng=5
xnbc  pg   boost nd  vss  sg13_lv_nmos w=160u l=2u ng=40
xnb   nd   ng   nr   vss  sg13_lv_nmos w=80u l=2u ng=20
xrset nr   vss  vss  rppd w=2u l=44.8u

* 4x device drain regulation
* The cascode drain pg follows the supply, and a plain cascode gains only
* 25 to 40, so DIBL on the 4x device would raise IB with the supply.
* xboost senses nd and drives the cascode gate (a regulated cascode). It
* runs at 2.5 times the diode's current density, which puts nd 40 to
* 95 mV above ng, so the 4x device stays saturated at ff_hot and its wide
* cascode at ss with bcs passives.
xpl   boost pg  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=1
xboost boost nd vss  vss  sg13_lv_nmos w=2u l=2.5u ng=1

* PMOS cascode bias
* Two mirror fingers over three cascode fingers, both as diodes and at half
* and a third of the bank's current density, put pc about one cascode Vsg
* below the mirrors' drains. The low density keeps the sink saturated at
* ss_cold. Its gate is on the nc branch, which conducts as soon as pg does,
* so pc comes up with the core.
xswp  sp   vss  vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=2
xpd   pcd  pcd  sp   vdd  sg13_lv_pmos w=16u l=2u ng=2
xpdc  pc   pc   pcd  vdd  sg13_lv_pmos w=48u l=1u ng=3
xnp   pc   ny   vss  vss  sg13_lv_nmos w=4u l=2u ng=1

* NMOS cascode bias
* A one-finger replica of the diode under a one-finger cascode diode, at the
* same current density, puts nc at Vgs(diode) + Vgs(cascode), so sbot's
* mirror finger sees exactly the diode's Vds at every corner.
xswc  sc   vss  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xpcb  nc   pg   sc   vdd  sg13_lv_pmos w=8u l=2u ng=1
xncy  nc   nc   ny   vss  sg13_lv_nmos w=4u l=2u ng=1
xncx  ny   ny   vss  vss  sg13_lv_nmos w=4u l=2u ng=1

* start-up
* The long pull-up holds su high only while the diode line is dead. Once ng
* conducts, the sense device wins and su sits a few mV above vss. The
* second kick holds pc low meanwhile, since the cascode-line stack needs
* nearly 1 V at ss_cold and its sink conducts only once the diode line does.
xsup  su   pd   vdd  vdd  sg13_lv_pmos w=0.3u l=20u ng=1
xsen  su   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xkick pg   su   vss  vss  sg13_lv_nmos w=0.3u l=4u ng=1
xkickc pc  su   vss  vss  sg13_lv_nmos w=0.3u l=4u ng=1

* stop and iota
xswi  si   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpi   pi   pg   si   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpic  iota pc   pi   vdd  sg13_lv_pmos w=80u l=1u ng=5

* The string top leaves the stop output about 0.25 V at ss with bcs
* passives, 125 C and 1.08 V, which is room for one device. xps is a
* single wide PMOS in weak inversion. Its twin xpr feeds a copy of sbot,
* and the amplifier below holds xpr's drain at the stop voltage, so both
* carry the copy's current at the same Vsd whatever the supply.
xps   stop sg   vdd  vdd  sg13_lv_pmos w=160u l=2u ng=20
xpr   rd   sg   vdd  vdd  sg13_lv_pmos w=160u l=2u ng=20
xnrb  rb   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xnrbc rd   nc   rb   vss  sg13_lv_nmos w=20u l=2u ng=5

* stop amplifier
* The pair drives the diode xsg, which xps and xpr copy one to one, so sg
* rides the supply through a low impedance and xps keeps its Vsg at the
* ripple frequencies. The capacitors on rd set the loop's dominant pole.
* The pair sees stop through a 400 kOhm, 2.7 pF low-pass: a stop loop that
* answered the string top's own movement would pull stop with vc and
* cost the servo 20 deg of phase margin.
xsa   sg   sf   st   vss  sg13_lv_nmos w=10u l=4u ng=5
xsb   sy   rd   st   vss  sg13_lv_nmos w=10u l=4u ng=5
xsg   sg   sg   vdd  vdd  sg13_lv_pmos w=160u l=2u ng=20
xsy   sy   sy   vdd  vdd  sg13_lv_pmos w=160u l=2u ng=20
xst   st   ng   vss  vss  sg13_lv_nmos w=40u l=2u ng=10
xcs1  rd   vss  cap_cmim w=30u l=30u
xcs2  rd   vss  cap_cmim w=30u l=30u
xrf   stop sf   vss  rppd w=0.5u l=769u
xcf1  sf   vss  cap_cmim w=30u l=30u
xcf2  sf   vss  cap_cmim w=30u l=30u

* stop headroom clamp
* Below the supply range xps runs out of Vsd first, the gate step collapses
* and the servo would raise the output current to keep its chord. xhs
* compares rd, the twin of stop, with sg. Both are PMOS gate voltages, so
* the thresholds cancel and xhs conducts once vdd - rd falls to a few
* thermal voltages. Above the sink's 1/160 IB its current flows in xhd,
* and xhm takes 320 times that out of inj, so the servo's demand falls with
* the headroom and the output current falls with the supply. With a
* threshold of 1/40 IB the servo rang at ss_cold near 0.73 V and peaked at
* 1.16 times its 1.08 V current. xhm leaks about 1 % of k IB at ff_hot, and
* the footer cuts that path when en is low.
xhs   hf   sg   rd   vdd  sg13_lv_pmos w=160u l=2u ng=20
xhth  hf   ng   vss  vss  sg13_lv_nmos w=0.5u l=8u ng=1
xhd   hf   hf   vss  vss  sg13_lv_nmos w=1u l=4u ng=1
xhm   inj  hf   hs   vss  sg13_lv_nmos w=160u l=2u ng=40
xhon  hs   en   vss  vss  sg13_lv_nmos w=80u l=0.13u ng=16

* sbot
xnsb  nb   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xnsbc sbot nc   nb   vss  sg13_lv_nmos w=20u l=2u ng=5

* injection, fixed 22 units of 6 fingers
xsw0  s0   vss  vdd  vdd  sg13_lv_pmos w=264u l=0.13u ng=132
xp0   p0   pg   s0   vdd  sg13_lv_pmos w=1056u l=2u ng=132
xpc0  inj  pc   p0   vdd  sg13_lv_pmos w=2112u l=1u ng=132

* injection trim, 1, 2 and 4 units
xinv1 t1n  trim0 vdd vss bmcore_inverter
xsw1  s1   t1n  vdd  vdd  sg13_lv_pmos w=12u l=0.13u ng=6
xp1   p1   pg   s1   vdd  sg13_lv_pmos w=48u l=2u ng=6
xpc1  inj  pc   p1   vdd  sg13_lv_pmos w=96u l=1u ng=6

xinv2 t2n  trim1 vdd vss bmcore_inverter
xsw2  s2   t2n  vdd  vdd  sg13_lv_pmos w=24u l=0.13u ng=12
xp2   p2   pg   s2   vdd  sg13_lv_pmos w=96u l=2u ng=12
xpc2  inj  pc   p2   vdd  sg13_lv_pmos w=192u l=1u ng=12

xinv4 t4n  trim2 vdd vss bmcore_inverter
xsw4  s4   t4n  vdd  vdd  sg13_lv_pmos w=48u l=0.13u ng=24
xp4   p4   pg   s4   vdd  sg13_lv_pmos w=192u l=2u ng=24
xpc4  inj  pc   p4   vdd  sg13_lv_pmos w=384u l=1u ng=24

* cascode line decoupling
* When the servo leaves its zero state, inj falls from vdd to about 0.4 V
* and the bank's cascode gates pull pc down to about 0.1 V for 0.2 us. The
* capacitor softens that step (pc stays above 0.13 V), which ngspice needs
* to get through the release from a high gate line at ff_hot.
xcpc  pc   vdd  cap_cmim w=20u l=20u

* power-down
* With en low the diode lines, the stop amplifier and the kick are held at
* their off rails, so nothing conducts and no gate or capacitor floats.
* The stop output is pulled down, which takes the whole gate string and
* the replica to vss. inj is pulled up, so the replica's M2 cascode is off
* while vcas stays up.
xinvpd pd   en   vdd  vss  bmcore_inverter
xoffpg pg   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xoffpc pc   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xoffsg sg   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xoffsy sy   en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xoffin inj  en   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1
xoffng ng   pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffnc nc   pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffsu su   pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffbo boost pd  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffst stop pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffrd rd   pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffio iota pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1
xoffhf hf   pd   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1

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
