* trim_high: gm x Rref steps of output 0 at the two highest trim codes
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
xdut vdd 0 vcas vrf t0 t1 t2 dut acg=1

.control
set num_threads=1
op
let rref = 0.2/abs(v.xdut.vrtop#branch)/180
let vhigh = v(vdd)

* code 101
alter vt0 dc = $&vhigh
alter vt2 dc = $&vhigh
ac lin 1 100k 100k
let g5 = abs(v.xdut.xl0.vd#branch)*op1.rref
echo "gm_rref_code5 = $&g5"

* code 110
let vhigh = op1.vhigh
alter vt0 dc = 0
alter vt1 dc = $&vhigh
ac lin 1 100k 100k
let g6 = abs(v.xdut.xl0.vd#branch)*op1.rref
echo "gm_rref_code6 = $&g6"

* code 111
let vhigh = op1.vhigh
alter vt0 dc = $&vhigh
ac lin 1 100k 100k
let g7 = abs(v.xdut.xl0.vd#branch)*op1.rref
echo "gm_rref_code7 = $&g7"

let step6 = ac2.g6/ac1.g5 - 1
let step7 = g7/ac2.g6 - 1
echo "step_code6 = $&step6"
echo "step_code7 = $&step7"
.endc
.end
