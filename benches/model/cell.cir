* cell: bias_tap diode and the loaded RF cell against the output current
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
iin 0 io dc 100u
xl io vcas vrf 0 rf_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach t @TEMPS@
  option temp=$t
  dc iin 20u 320u 2u
  let tap = v(io)
  let drain = v.xl.vd#branch
  wrdata cell_{$t}.txt tap drain
end
.endc
.end
