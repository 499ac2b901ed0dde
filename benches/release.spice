* Release decks: the normal ramp beside one case, and the final currents
.include $ROOT/benches/fixture.spice

* reference: the normal 10 us ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xref vdd 0 vcas vrf vdd vdd 0 dut

* case, on the supply vddc and the cascode source vcasqc of the deck
rcasc vcasqc vcasc 1k
xcase vddc 0 vcasc vrf vddc vddc 0 dut

.options method=gear reltol=1e-4
.control
set num_threads=1
save v.xref.xl0.vin#branch v.xref.xl1.vin#branch v.xref.xl2.vin#branch v.xref.xl3.vin#branch
+ v.xcase.xl0.vin#branch v.xcase.xl1.vin#branch v.xcase.xl2.vin#branch v.xcase.xl3.vin#branch
tran 20n 70u

* Each output has its own measure names, so one that fails leaves no
* other output's figure behind and the run stops with an error.
foreach n 0 1 2 3
  let iref = v.xref.xl{$n}.vin#branch
  let icase = v.xcase.xl{$n}.vin#branch
  meas tran ref_final_$n avg iref from=65u to=70u
  meas tran case_final_$n avg icase from=65u to=70u
  let ratio = case_final_$n/ref_final_$n
  let finalua = case_final_$n*1e6
  echo "ratio = $&ratio"
  echo "iout_final_ua = $&finalua"
  unlet ratio finalua
end
.endc
