* startup_late: vcas 10 us after the supply ramp starts
.include $ROOT/benches/release.spice

vsupc vddc 0 pwl(0 0 10u {vdd})
vcasc vcasqc 0 pwl(0 0 10u 0 20u {vcas})
.end
