op_states: the generator's operating point without hints, against the settled state and the 10 us ramp
.include $ROOT/benches/fixture.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut acg=1

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set devices = ( xl0.xrf xl0.xcas xbias.xrep.xm1a xbias.xrep.xm2a xbias.xrep.xc1a xbias.xrep.xc2a )
set nodes = ( xbias.gate xbias.vc xl0.tap xl0.rfgate xl0.rfx xbias.xrep.x1 xbias.inj )
echo "state rref_ohm iout0_ua id_ma gate vc tap rfgate rfdrain pair1 pair2 margin_rf margin_rfcas margin_m1 margin_m2 margin_cas1 margin_cas2 gm_rref" > states.txt

* op as found, then with ngspice's transient op run to 100 us
foreach window default 100u
  if $window eq 100u
    optran 1 1 1 100n 100u 0
  end
  op
  let rref = 0.2/abs(v.xdut.vrtop#branch)/180
  let iout = v.xdut.xl0.vin#branch*1e6
  let id = v.xdut.xl0.vd#branch*1e3
  set row = "op_$window $&rref $&iout $&id"
  foreach node $nodes
    let value = v(xdut.$node)
    set row = "$row $&value"
  end
  foreach device $devices
    let margin = @n.xdut.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$device}.nsg13_lv_nmos[vdss]
    set row = "$row $&margin"
  end
  set rrefval = "$&rref"
  ac lin 1 100k 100k
  let gmrref = abs(v.xdut.xl0.vd#branch)*$rrefval
  echo "$row $&gmrref" >> states.txt
end

* final point of the 10 us supply ramp
setplot op1
let top = v(vdd)
alter @vsup[pwl] = [ 0 0 10u $&top ]
save all
foreach device $devices
  save @n.xdut.{$device}.nsg13_lv_nmos[vds] @n.xdut.{$device}.nsg13_lv_nmos[vdss]
end
tran 20n 60u
let last = length(time) - 1
let rref = 0.2/abs(v.xdut.vrtop#branch[last])/180
let iout = v.xdut.xl0.vin#branch[last]*1e6
let id = v.xdut.xl0.vd#branch[last]*1e3
set row = "ramp_60u $&rref $&iout $&id"
foreach node $nodes
  let value = v(xdut.$node)[last]
  set row = "$row $&value"
end
foreach device $devices
  let margin = @n.xdut.{$device}.nsg13_lv_nmos[vds][last] - @n.xdut.{$device}.nsg13_lv_nmos[vdss][last]
  set row = "$row $&margin"
end
echo "$row -" >> states.txt
.endc
.end
