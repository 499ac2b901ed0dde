* iq: supply current excluding the outputs, from a transient
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 60u
let outputs = v.xdut.xl0.vin#branch + v.xdut.xl1.vin#branch + v.xdut.xl2.vin#branch + v.xdut.xl3.vin#branch
let idle = -vsup#branch - outputs
meas tran iq_avg avg idle from=50u to=60u
let iq = iq_avg*1e3
echo "iq_ma = $&iq"
.endc
.end
