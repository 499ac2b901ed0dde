plot_supply: output currents against supply at the corner's process and temperature, for the plots
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
dc vsup 1.08 1.32 0.01
let iout0 = v.xdut.xl0.vin#branch*1e6
let iout1 = v.xdut.xl1.vin#branch*1e6
let iout2 = v.xdut.xl2.vin#branch*1e6
let iout3 = v.xdut.xl3.vin#branch*1e6
wrdata supply.txt iout0 iout1 iout2 iout3
let change = 100*(vecmax(iout0) - vecmin(iout0))/vecmin(iout0)
echo "iout0_change_pct = $&change"
.endc
.end
