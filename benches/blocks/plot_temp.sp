plot_temp: gm x Rref and output current against temperature, for the plots
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut acg=1

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
echo "temp gm_rref iout_ua" > temp.txt
foreach t -40 -20 0 27 50 75 100 125
  option temp=$t
  op
  let rref = 0.2/abs(v.xdut.vrtop#branch)/180
  let iout = v.xdut.xl0.vin#branch*1e6
  set rrefval = "$&rref"
  set ioutval = "$&iout"
  ac lin 1 100k 100k
  let g = abs(v.xdut.xl0.vd#branch)*$rrefval
  echo "$t $&g $ioutval" >> temp.txt
end
.endc
.end
