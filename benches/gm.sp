* gm: gm x Rref of every loaded RF cell
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 dut acg=1

.control
set num_threads=1
op
let rs = 0.2/abs(v.xdut.vrtop#branch)
let rref = rs/180
echo "rref_ohm = $&rref"
let i0 = v.xdut.xl0.vd#branch
let idma = i0*1e3
let ioua = v.xdut.xl0.vin#branch*1e6
echo "id_ma = $&idma"
echo "iout_ua = $&ioua"

* top of the replica's gate string, on bmcore's stop output
let top = v(xdut.xbias.stop)
echo "string_top_v = $&top"

* gm at 100 kHz, far below the gate's own pole
ac lin 1 100k 100k
let g0 = abs(v.xdut.xl0.vd#branch)*op1.rref
let g1 = abs(v.xdut.xl1.vd#branch)*op1.rref
let g2 = abs(v.xdut.xl2.vd#branch)*op1.rref
let g3 = abs(v.xdut.xl3.vd#branch)*op1.rref
let gm = abs(v.xdut.xl0.vd#branch)*1000
echo "gm_ms = $&gm"
echo "gm_rref0 = $&g0"
echo "gm_rref = $&g0"
echo "gm_rref = $&g1"
echo "gm_rref = $&g2"
echo "gm_rref = $&g3"
.endc
.end
