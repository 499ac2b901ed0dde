* supply: output current over 1.08 to 1.32 V
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut

.control
set num_threads=1
op
dc vsup 1.08 1.32 0.01
let worst = 0
foreach n 0 1 2 3
  let iout = v.xdut.xl{$n}.vin#branch
  let change = 100*(vecmax(iout) - vecmin(iout))/vecmin(iout)
  let lowest = vecmin(iout)*1e6
  echo "iout_change_pct = $&change"
  echo "iout_min_ua = $&lowest"
end

* stop current against sbot's, from the string's two equal outer units
let ratio = (v(xdut.xbias.stop) - v(xdut.xbias.xrep.g2))/(v(xdut.xbias.g1) - v(xdut.xbias.sbot))
let ratio_change = 100*(vecmax(ratio) - vecmin(ratio))/vecmin(ratio)
echo "stop_ratio_change_pct = $&ratio_change"
.endc
.end
