* startup_early: vcas 10 us before the supply ramp starts
.include $ROOT/benches/fixture.spice

* reference: the normal 10 us ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xref vdd 0 vcas vrf vdd vdd 0 dut

* case
vsupc vddc 0 pwl(0 0 10u 0 20u {vdd})
vcasc vcasqc 0 pwl(0 0 10u {vcas})
rcasc vcasqc vcasc 1k
xcase vddc 0 vcasc vrf vddc vddc 0 dut


.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 70u
foreach n 0 1 2 3
  let iref = v.xref.xl{$n}.vin#branch
  let icase = v.xcase.xl{$n}.vin#branch
  meas tran fref avg iref from=65u to=70u
  meas tran fcase avg icase from=65u to=70u
  let ratio = fcase/fref
  let finalua = fcase*1e6
  echo "ratio = $&ratio"
  echo "iout_final_ua = $&finalua"
end
.endc
.end
