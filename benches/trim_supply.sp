* trim_supply: output current over 1.08 to 1.32 V at trim codes 110 and 111
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}

* Bit 0 follows vdd through a controlled source, so that code 111 keeps its
* pin at the rail over the sweep. Its gain is 0 for code 110.
et0 t0 0 vdd 0 0
xdut vdd 0 vcas vrf t0 vdd vdd vdd dut

.control
set num_threads=1
let worst = 0
let stopped = 0
foreach code 6 7
  if $code = 7
    alter @et0[gain] = 1
  end
  op
  dc vsup 1.08 1.32 0.01

  * A sweep that stops early leaves the op's single point as the current
  * plot, whose change of zero would pass, so such a code prints nothing.
  if length(v.xdut.xl0.vin#branch) < 25
    echo "trim_supply: sweep at code $code stopped early"
    let stopped = 1
  else
    let code_worst = 0
    foreach n 0 1 2 3
      let iout = v.xdut.xl{$n}.vin#branch
      let change = 100*(vecmax(iout) - vecmin(iout))/vecmin(iout)
      if change > code_worst
        let code_worst = change
      end
    end
    echo "iout_change_pct_code$code = $&code_worst"
    if code_worst > worst
      let worst = code_worst
    end
  end
end
if stopped = 0
  echo "trim_supply_pct = $&worst"
end
.endc
.end
