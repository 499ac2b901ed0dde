* vcas: rejection of ripple on the cascode bias vcas, at 1 MHz
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

* ac 1 on vcas alone, then on vdd with vcas from a divider of vdd
vsup vdd 0 dc {vdd} ac 0
vcasq vcasq 0 dc {vcas} ac 1
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut

.control
set num_threads=1
op
let vnom = v(vcasq)
let vsupply = v(vdd)
let id0 = v.xdut.xl0.vd#branch
ac lin 1 1meg 1meg
let ratio = abs(op1.id0)/(abs(v.xdut.xl0.vd#branch)*op1.vnom)
let rejection = 20*log10(ratio)
echo "vcas_rejection_db = $&rejection"
let vcas_gain = v.xdut.xl0.vd#branch

* A divider from vdd carries vcas/vdd of the supply's ripple to vcas.
alter vsup acmag = 1
alter vcasq acmag = 0
ac lin 1 1meg 1meg
let both = v.xdut.xl0.vd#branch + ac1.vcas_gain*op1.vnom/op1.vsupply
let ratio = abs(op1.id0)/(abs(both)*op1.vsupply)
let divider = 20*log10(ratio)
echo "psrr_vcas_divider_db = $&divider"
.endc
.end
