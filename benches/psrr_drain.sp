* psrr_drain: supply rejection at 1 MHz with the RF drains on the rippled supply
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

* vrf is the same level as vdd at every corner, so the drains simply join vdd
vsup vdd 0 dc {vdd} ac 1
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
xdut vdd 0 vcas vdd vdd vdd 0 vdd dut

.control
set num_threads=1
op
let vnom = v(vdd)
let id0 = v.xdut.xl0.vd#branch
let id1 = v.xdut.xl1.vd#branch
let id2 = v.xdut.xl2.vd#branch
let id3 = v.xdut.xl3.vd#branch
ac lin 1 1meg 1meg
foreach n 0 1 2 3
  let ratio = abs(op1.id$n)/(abs(v.xdut.xl{$n}.vd#branch)*op1.vnom)
  let psrr = 20*log10(ratio)
  echo "psrr_drain_db = $&psrr"
end
.endc
.end
