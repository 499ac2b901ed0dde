bmcore: injection ratio at every trim code

vdd   vdd  0    {vdd}
vt0   t0   0    0
vt1   t1   0    0
vt2   t2   0    0
vstop stop 0    0.75
vsbot sbot 0    0.62
vinj  inj  0    0.40
viota iota load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbm vdd 0 t0 t1 t2 vdd stop sbot inj iota pd bmcore
.options method=gear reltol=1e-5 abstol=1e-14

.control
set num_threads=1
op
let level = v(vdd)
set high = "$&level"
set worst = 0
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code % 2) * $high
  let level1 = (floor($code / 2) % 2) * $high
  let level2 = floor($code / 4) * $high
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  op
  let k = i(vinj) / ((i(vstop) - i(vsbot)) / 2)
  let err = (k / (30 * (0.88 + 0.04 * $code)) - 1) * 100
  echo "k_code$code = $&k"
  echo "k_err_code$code = $&err"
  if abs(err) > abs($worst)
    set worst = "$&err"
  end
end
echo "k_err_worst_pct = $worst"
.endc
.end
