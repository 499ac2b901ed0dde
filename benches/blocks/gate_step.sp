gate_step: the replica's gate step dV and the core current at the operating point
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
* dV is the step between the two replica gates, G2 - G1
let dv = 1000*(v(xdut.xbias.xrep.g2) - v(xdut.xbias.g1))
let vc = v(xdut.xbias.vc)
echo "dv_mv = $&dv"
echo "vc_v = $&vc"
.endc
.end
