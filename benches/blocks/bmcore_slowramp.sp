bmcore: start-up from a 2 ms supply ramp

.param ramp=2m
vdd   vdd  0    dc {vdd}  pwl(0 0 {ramp} {vdd})
vstop stop 0    dc 0.75   pwl(0 0 {ramp} 0.75)
vsbot sbot 0    dc 0.62   pwl(0 0 {ramp} 0.62)
vinj  inj  0    dc 0.40   pwl(0 0 {ramp} 0.40)
viota iota load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbm vdd 0 vdd vdd 0 vdd stop sbot inj iota pd bmcore
.options method=gear reltol=1e-4

.control
set num_threads=1
op
let ib_op = i(viota)
set ib_op = $&ib_op
tran 1u 2.5m
let ib_end = i(viota)[length(time) - 1]
let thr = 0.95 * ib_end
meas tran slow_t95_s when i(viota)=$&thr cross=last
let t95_us = slow_t95_s * 1e6
let ib_ua = ib_end * 1e6
let final_pct = (ib_end / $ib_op - 1) * 100
echo "slow_t95_us = $&t95_us"
echo "slow_ib_ua = $&ib_ua"
echo "slow_final_pct = $&final_pct"
.endc
.end
