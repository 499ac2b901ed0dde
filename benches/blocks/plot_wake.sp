plot_wake: en, output current and RF cell current through a sleep and a wake, for the plots
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
ben en 0 v = v(vdd)*(1 - pwl(time, 0,0, 30u,0, 30.001u,1, 60u,1, 60.001u,0, 1,0))
xdut vdd 0 vcas vrf vdd vdd 0 en dut

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 20n 90u
let iout = v.xdut.xl0.vin#branch*1e6
let irf = v.xdut.xl0.vd#branch*1e3
wrdata wake.txt v(en) iout irf
.endc
.end
