* startup_early: vcas 10 us before the supply ramp starts
.include $ROOT/benches/release.spice

vsupc vddc 0 pwl(0 0 10u 0 20u {vdd})
vcasc vcasqc 0 pwl(0 0 10u {vcas})
.end
