* trim: gm x Rref of output 0 at every trim code, and each code's step
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
xdut vdd 0 vcas vrf t0 t1 t2 vdd dut acg=1

.control
set num_threads=1
op
let rref = 0.2/abs(v.xdut.vrtop#branch)/180
let vhigh = v(vdd)
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  let v0 = op1.vhigh*b0
  let v1 = op1.vhigh*b1
  let v2 = op1.vhigh*b2
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  ac lin 1 100k 100k
  let g = abs(v.xdut.xl0.vd#branch)/abs(v(xdut.xl0.rfgate))*op1.rref
  echo "gm_rref_code$code = $&g"

  * a vector stays with its own plot, so the last code's figure is carried as a variable
  if $code > 0
    let step = g/$last - 1
    echo "step_code$code = $&step"
  end
  set last = "$&g"
end
.endc
.end
