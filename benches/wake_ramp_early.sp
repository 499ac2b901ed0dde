* wake_ramp_early: en raised 2 us into the 10 us supply ramp
.param reference=1 case=1
.control
set measure=2
.endc
.include $ROOT/benches/transient.spice

vsupc vddc 0 pwl(0 0 10u {vdd})
vcasc vcasqc 0 dc {vcas}
benc enc 0 v = v(vddc)*pwl(time, 0,0, 2u,0, 2.001u,1, 1,1)
.end
