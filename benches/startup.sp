* startup: 10 us supply ramp, each RF cell's drain current to within 5 % of its final value
.param reference=1 case=0
.control
set measure=1
.endc
.include $ROOT/benches/transient.spice
.end
