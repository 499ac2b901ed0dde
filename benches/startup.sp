* startup: 10 us supply ramp, each RF cell's drain current to within 5 % of its final value
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 dut

.options method=gear reltol=1e-4
.control
set num_threads=1
save v.xdut.xl0.vd#branch v.xdut.xl1.vd#branch v.xdut.xl2.vd#branch v.xdut.xl3.vd#branch
+ v.xdut.xl0.vin#branch v.xdut.xl1.vin#branch v.xdut.xl2.vin#branch v.xdut.xl3.vin#branch
tran 20n 60u

* Every figure has its own measure name, so a measure that fails leaves
* no earlier output's value behind and the run stops with an error.
* The deviation starts at 1 with the supply off, so its last fall
* through 5 % is where the current stays within 5 % of its final value.
foreach n 0 1 2 3
  let idrain = v.xdut.xl{$n}.vd#branch
  let iout = v.xdut.xl{$n}.vin#branch
  meas tran rf_final_$n avg idrain from=55u to=60u
  meas tran out_final_$n avg iout from=55u to=60u
  let rf_dev = abs(idrain/rf_final_$n - 1)
  let out_dev = abs(iout/out_final_$n - 1)
  meas tran rf_t95_$n when rf_dev=0.05 fall=last
  meas tran out_t95_$n when out_dev=0.05 fall=last
  let t95us = rf_t95_$n*1e6
  let t95outus = out_t95_$n*1e6
  let finalua = out_final_$n*1e6
  echo "t95_us = $&t95us"
  echo "t95_out_us = $&t95outus"
  echo "iout_final_ua = $&finalua"
  unlet t95us t95outus finalua
end
.endc
.end
