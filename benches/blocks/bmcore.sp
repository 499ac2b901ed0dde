bmcore: bank ratio, stop and sbot match, IB and supply current

vdd   vdd  0    {vdd}
vstop stop 0    0.75
vsbot sbot 0    0.62
vinj  inj  0    0.40
viota iota load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbm vdd 0 vdd vdd 0 vdd stop sbot inj iota pd bmcore
.options method=gear reltol=1e-5 abstol=1e-14

.control
set num_threads=1

* nominal nodes
op
let ib = i(vstop)
let isink = -i(vsbot)
let ratio = i(vinj) / ((ib + isink) / 2)
let ratio_err = (ratio / 30 - 1) * 100
let match = (isink / ib - 1) * 100
let supply = -i(vdd) - i(vstop) - i(vinj) - i(viota)
let ib_ua = ib * 1e6
let supply_ua = supply * 1e6
let kick_na = @n.xbm.xkick.nsg13_lv_nmos[ids] * 1e9
let kick_ppm = @n.xbm.xkick.nsg13_lv_nmos[ids] / ib * 1e6
let pullup_na = @n.xbm.xsup.nsg13_lv_pmos[ids] * 1e9
echo "ib_ua = $&ib_ua"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err"
echo "sbot_stop_pct = $&match"
echo "supply_ua = $&supply_ua"
echo "kick_leak_na = $&kick_na"
echo "kick_leak_ppm = $&kick_ppm"
echo "pullup_na = $&pullup_na"
echo "su_v = $&v(xbm.su)"

* supply range
dc vdd 1.08 1.32 0.02
let ratio = i(vinj) / ((i(vstop) - i(vsbot)) / 2)
let err = vecmax(abs(ratio / 30 - 1)) * 100
let mism = vecmax(abs(-i(vsbot) / i(vstop) - 1)) * 100
let ibv = (i(vstop)[12] / i(vstop)[0] - 1) * 100
echo "ratio_err_vdd_pct = $&err"
echo "sbot_stop_vdd_pct = $&mism"
echo "ib_vdd_pct = $&ibv"

* output node ranges
dc vstop 0.55 0.95 0.01
let ratio = i(vinj) / ((i(vstop) - i(vsbot)) / 2)
let dev = abs(ratio / 30 - 1) * 100
let err = vecmax(dev)
echo "ratio_err_stop_pct = $&err"
let stop_max = 0.55
let n = 0
while n < length(dev)
  if dev[n] le 0.5
    let stop_max = v(stop)[n]
  else
    break
  end
  let n = n + 1
end
echo "stop_max_v = $&stop_max"

dc vsbot 0.45 0.85 0.01
let ratio = i(vinj) / ((i(vstop) - i(vsbot)) / 2)
let err = vecmax(abs(ratio / 30 - 1)) * 100
echo "ratio_err_sbot_pct = $&err"

dc vinj 0.25 0.55 0.01
let ratio = i(vinj) / ((i(vstop) - i(vsbot)) / 2)
let err = vecmax(abs(ratio / 30 - 1)) * 100
echo "ratio_err_inj_pct = $&err"
.endc
.end
