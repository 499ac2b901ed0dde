* wake_ramp_late: en low through the 10 us supply ramp, raised at 15 us
.param reference=1 case=1
.control
set measure=2
.endc
.include $ROOT/benches/transient.spice

vsupc vddc 0 pwl(0 0 10u {vdd})
vcasc vcasqc 0 dc {vcas}
benc enc 0 v = v(vddc)*pwl(time, 0,0, 15u,0, 15.001u,1, 1,1)
.end
