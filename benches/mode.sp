* mode: en low at 30 us for 30 us after the 10 us ramp, sleep and wake of each RF cell
.param reference=0 case=1
.control
set measure=3
.endc
.include $ROOT/benches/transient.spice

vsupc vddc 0 pwl(0 0 10u {vdd})
vcasc vcasqc 0 dc {vcas}
benc enc 0 v = v(vddc)*(1 - pwl(time, 0,0, 30u,0, 30.001u,1, 60u,1, 60.001u,0, 1,0))
.end
