plot_startup: output current during a 10 us supply ramp, for the plots
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 20n 40u
let iout = v.xdut.xl0.vin#branch*1e6
wrdata startup.txt v(vdd) iout
.endc
.end
