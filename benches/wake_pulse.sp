* wake_pulse: en low for 2 us from the moment the servo leaves its zero state during the ramp
.param reference=1 case=1
.control
set measure=2
.endc
.include $ROOT/benches/transient.spice

vsupc vddc 0 pwl(0 0 10u {vdd})
vcasc vcasqc 0 dc {vcas}

* One-shot on the case's first output. The latch sets once output 0
* carries 10 uA, which is where the gate line leaves vdd at every corner,
* and the timer then runs at 1 V/us, so en is low from 0 to 2 V of it
* with 1 ns edges.
blatch latch 0 i = -1m*(i(v.xcase.xl0.vin) > 10u)*(v(latch) < 1)
clatch latch 0 1p
btimer timer 0 i = -1u*(v(latch) > 0.5)*(v(timer) < 5)
ctimer timer 0 1p
benc enc 0 v = v(vddc)*(1 - min(max(v(timer)/1m, 0), 1)*min(max((2 - v(timer))/1m, 0), 1))
.end
