* stop_loop: bmcore's stop loop gain by loop break at the gates of xps and xpr
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}

* The generator as in paddock_bias, with the core's stop amplifier opened
* between its diode xsg (sg) and the gates of xps and xpr (sgx). Every path
* of the loop passes there, the one through xpr and rd and the one through
* xps, the string and the low-pass. vbreak and iinj are zero at DC, so the
* operating point is exactly the closed loop's.
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut_break

.subckt dut_break vdd vss vcas vrf trim0 trim1 trim2 en
ren en enable 1k
xbias vdd vss vcas trim0 trim1 trim2 enable iout0 iout1 iout2 iout3 paddock_break
xl0 iout0 vcas vrf vss rf_load
xl1 iout1 vcas vrf vss rf_load
xl2 iout2 vcas vrf vss rf_load
xl3 iout3 vcas vrf vss rf_load
.ends dut_break

.subckt paddock_break vdd vss vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3
xcore vdd vss trim0 trim1 trim2 en stop sbot inj iota pd bmcore_break
xrep  vdd vss vcas vc vc stop sbot inj d1 d2 g1 replica
xamp  vdd vss d1 d2 gate iota vcas g1 en ota
xdist vdd vss gate vc iout0 iout1 iout2 iout3 pd mirror
xw1 d1   vss cparasitic c=15f
xw2 d2   vss cparasitic c=15f
xw3 gate vdd cparasitic c=30f
xw4 vc   vss cparasitic c=20f
xw5 inj  vss cparasitic c=15f
xw6 stop vss cparasitic c=10f
xw7 sbot vss cparasitic c=10f
.ends paddock_break

* bmcore with sg split, device for device the cell (tests/test_stop_loop.py
* holds the two equal), and the break's sources
.subckt bmcore_break vdd vss trim0 trim1 trim2 en stop sbot inj iota pd
xswa  sa   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpa   pa   pg   sa   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpac  ng   pc   pa   vdd  sg13_lv_pmos w=80u l=1u ng=5
xna   ng   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xswb  sb   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpb   pg   pg   sb   vdd  sg13_lv_pmos w=40u l=2u ng=5
xnbc  pg   boost nd  vss  sg13_lv_nmos w=160u l=2u ng=40
xnb   nd   ng   nr   vss  sg13_lv_nmos w=80u l=2u ng=20
xrset nr   vss  vss  rppd w=2u l=44.8u
xpl   boost pg  vdd  vdd  sg13_lv_pmos w=8u l=2u ng=1
xboost boost nd vss  vss  sg13_lv_nmos w=2u l=2.5u ng=1
xswp  sp   vss  vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=2
xpd   pcd  pcd  sp   vdd  sg13_lv_pmos w=16u l=2u ng=2
xpdc  pc   pc   pcd  vdd  sg13_lv_pmos w=48u l=1u ng=3
xnp   pc   ny   vss  vss  sg13_lv_nmos w=4u l=2u ng=1
xswc  sc   vss  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1
xpcb  nc   pg   sc   vdd  sg13_lv_pmos w=8u l=2u ng=1
xncy  nc   nc   ny   vss  sg13_lv_nmos w=4u l=2u ng=1
xncx  ny   ny   vss  vss  sg13_lv_nmos w=4u l=2u ng=1
xsup  su   pd   vdd  vdd  sg13_lv_pmos w=0.3u l=20u ng=1
xsen  su   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xkick pg   su   vss  vss  sg13_lv_nmos w=0.3u l=4u ng=1
xkickc pc  su   vss  vss  sg13_lv_nmos w=0.3u l=4u ng=1
xswi  si   vss  vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=5
xpi   pi   pg   si   vdd  sg13_lv_pmos w=40u l=2u ng=5
xpic  iota pc   pi   vdd  sg13_lv_pmos w=80u l=1u ng=5
xps   stop sgx   vdd  vdd  sg13_lv_pmos w=160u l=2u ng=20
xpr   rd   sgx   vdd  vdd  sg13_lv_pmos w=160u l=2u ng=20
xnrb  rb   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xnrbc rd   nc   rb   vss  sg13_lv_nmos w=20u l=2u ng=5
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
xhs   hf   sg   rd   vdd  sg13_lv_pmos w=160u l=2u ng=20
xhth  hf   ng   vss  vss  sg13_lv_nmos w=0.5u l=8u ng=1
xhd   hf   hf   vss  vss  sg13_lv_nmos w=1u l=4u ng=1
xhm   inj  hf   hs   vss  sg13_lv_nmos w=160u l=2u ng=40
xhon  hs   en   vss  vss  sg13_lv_nmos w=80u l=0.13u ng=16
xnsb  nb   ng   vss  vss  sg13_lv_nmos w=20u l=2u ng=5
xnsbc sbot nc   nb   vss  sg13_lv_nmos w=20u l=2u ng=5
xsw0  s0   vss  vdd  vdd  sg13_lv_pmos w=264u l=0.13u ng=132
xp0   p0   pg   s0   vdd  sg13_lv_pmos w=1056u l=2u ng=132
xpc0  inj  pc   p0   vdd  sg13_lv_pmos w=2112u l=1u ng=132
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
xcpc  pc   vdd  cap_cmim w=20u l=20u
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
xwpg  pg   vdd  cparasitic c=20f
xwpc  pc   vdd  cparasitic c=20f
xwng  ng   vss  cparasitic c=10f
xwnc  nc   vss  cparasitic c=10f
vbreak sgx sg dc 0 ac 1
iinj 0 sgx dc 0 ac 0
.ends bmcore_break

.control
set num_threads=1
op

* Middlebrook's double injection: a voltage run and a current run, so the
* gain is exact whatever the impedances on each side of the break
ac dec 40 1k 1g
let tv = -v(xdut.xbias.xcore.sg)/v(xdut.xbias.xcore.sgx)
alter v.xdut.xbias.xcore.vbreak acmag=0
alter i.xdut.xbias.xcore.iinj acmag=1
ac dec 40 1k 1g
let ibreak = v.xdut.xbias.xcore.vbreak#branch
let ti = ibreak/(1 - ibreak)
let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

let mag = db(loopgain)
let phase = 180*cph(loopgain)/pi
meas ac f0db when mag=0 fall=1
meas ac ph0db find phase at=f0db
let pm = 180 + ph0db
let lf = real(loopgain[0])
let sign = lf/abs(lf)
let lfdb = mag[0]
let fc = f0db/1e6
echo "pm_deg = $&pm"
echo "loop_sign = $&sign"
echo "lf_gain_db = $&lfdb"
echo "crossover_mhz = $&fc"
.endc
.end
