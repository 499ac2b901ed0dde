bmcore: release from the zero state with the supply settled

vdd   vdd  0    {vdd}
vstop stop 0    0.75
vsbot sbot 0    0.62
vinj  inj  0    0.40
viota iota load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbm vdd 0 vdd vdd 0 vdd stop sbot inj iota pd bmcore
.options method=gear reltol=1e-4

* zero state
.ic v(xbm.pg)={vdd} v(xbm.pc)={vdd} v(xbm.t1n)={vdd} v(xbm.t2n)={vdd} v(xbm.t4n)={vdd}
.ic v(xbm.ng)=0 v(xbm.nc)=0 v(xbm.ny)=0 v(xbm.su)=0 v(xbm.boost)=0

.control
set num_threads=1
op
let ib_op = i(viota)
set ib_op = $&ib_op
tran 20n 40u uic
let ib_end = i(viota)[length(time) - 1]
let thr = 0.95 * ib_end
meas tran release_t95_s when i(viota)=$&thr cross=last
let t95_us = release_t95_s * 1e6
let ib_ua = ib_end * 1e6
let final_pct = (ib_end / $ib_op - 1) * 100
echo "release_t95_us = $&t95_us"
echo "release_ib_ua = $&ib_ua"
echo "release_final_pct = $&final_pct"
.endc
.end
