* startup: 10 us supply ramp, every output to 95 % of its final current
.include $ROOT/benches/fixture.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 dut

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 60u
foreach n 0 1 2 3
  let iout = v.xdut.xl{$n}.vin#branch
  meas tran final avg iout from=55u to=60u
  let level = 0.95*final
  meas tran t95 when iout=level cross=last
  let t95us = t95*1e6
  let finalua = final*1e6
  echo "t95_us = $&t95us"
  echo "iout_final_ua = $&finalua"
end
.endc
.end
