* startup_early: vcas 10 us before the supply ramp starts
.param reference=1 case=1
.control
set measure=2
.endc
.include $ROOT/benches/transient.spice

vsupc vddc 0 pwl(0 0 10u 0 20u {vdd})
vcasc vcasqc 0 pwl(0 0 10u {vcas})
venc enc vddc dc 0
.end
