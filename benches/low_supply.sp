* low_supply: RF drain current below the supply range against its value at 1.08 V
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

* The RF drains share the generator's supply. The transient starts at the
* corner's supply, falls to 0.5 V in 100 us and climbs back to 1.32 V.
vsup vdd 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 102u 0.5 202u 1.32 210u 1.32)
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
xdut vdd 0 vcas vdd vdd vdd 0 vdd dut

.control
set num_threads=1

* On the sign-off's netlists many points of the DC sweeps below the range
* fail Newton from their neighbour (57 points of the sweep up at ff_cold
* from 0.26 V on, and at 2 mV steps still every point from 0.43 V on),
* and gmin and source stepping fail before the transient fallback
* converges. 200 iterations a point and a 1 GOhm shunt on every node
* (0.5 nA at 0.5 V) cut the fallbacks, and gmin stepping is skipped, which
* halves the time of each fallback.
* The sweep down takes 20 mV steps, since at ff_cold one point of the 10 mV
* sweep failed even its transient fallback. The sweep up keeps 10 mV,
* because at 20 mV it reached 1.08 V at ss_cold in another state.
option itl2=200 rshunt=1e9
optran 1 0 1 100n 10u 0
save v(vdd) v.xdut.xl0.vd#branch v.xdut.xl1.vd#branch v.xdut.xl2.vd#branch v.xdut.xl3.vd#branch

* normal state at 1.08 V, the sum of the four drain currents
* The hints of the operating point hold at the corner's own supply, so the
* operating point is solved there and followed down to 1.08 V. Solved
* directly at 1.08 V from hints meant for 1.32 V, it needed ngspice's
* transient fallback at ss_cold_hv and left the taps unsettled.
op
let vstart = v(vdd) + 0.01
dc vsup $&vstart 1.0799 -0.01
let total = v.xdut.xl0.vd#branch + v.xdut.xl1.vd#branch + v.xdut.xl2.vd#branch + v.xdut.xl3.vd#branch
let last = length(total) - 1
let normal = total[last]
let vlast = v(vdd)[last]
set normal = "$&normal"
set worst = 0
set parts = 0

* Each RF cell draws 1 to 2 mA in the normal state, so a total below
* 1.2 mA is some other state. Every check is written so that a value that
* ngspice cannot evaluate leaves the figure unprinted.
set judged = 0
if normal > 1.2e-3
  if abs(vlast - 1.08) < 1e-3
    set judged = 1
  end
end
if $judged = 0
  echo "low_supply: no normal state at 1.08 V, nothing is judged"
end

* Each part's reference is its own current at 1.08 V. The four together
* must agree with the normal state within 1 %, or the part prints nothing
* and the deck prints no figure.
foreach part 1 2 3
  if $part = 1
    dc vsup 0 1.32 0.01
  end
  if $part = 2
    dc vsup 1.32 0 -0.02
  end
  if $part = 3
    tran 50n 210u 0 50n
  end
  let peak = 0
  let total = 0
  foreach n 0 1 2 3
    let idrain = v.xdut.xl{$n}.vd#branch
    if $part = 3
      meas tran ref_$n find idrain when v(vdd)=1.0799 fall=1
    else
      meas dc ref_$n find idrain at=1.08
    end
    let total = total + ref_$n
    let ratio = vecmax(idrain)/ref_$n
    if ratio > peak
      let peak = ratio
    end
  end
  let error = abs(total/$normal - 1)
  set agree = 0
  if error < 0.01
    set agree = $judged
  end
  if $agree = 0
    echo "low_supply: part $part is not in the normal state at 1.08 V"
  else
    if $part = 1
      echo "peak_up = $&peak"
    end
    if $part = 2
      echo "peak_down = $&peak"
    end
    if $part = 3
      echo "peak_ramp = $&peak"
    end
    let worst = $worst
    if peak > worst
      let worst = peak
    end
    set worst = "$&worst"
    let parts = $parts + 1
    set parts = "$&parts"
  end
end
if $parts = 3
  echo "low_supply_peak = $worst"
end
.endc
.end
