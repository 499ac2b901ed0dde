pc_ceiling: PC current held by the OTA's ceiling, against the core's IB
.include $ROOT/benches/fixture.spice

* core on a copy of the gate string, IB read at the OTA's bias input, the
* OTA with its inputs driven apart
* so that it asks for all the current it can, and the mirror into sources
* at vc
vsup vdd 0 {vdd}
vcasb vcas 0 {vcas}
xcore vdd 0 vdd vdd 0 vdd stop sbot inj iota pd bmcore
xstr stop g2 mid g1 sbot 0 reference_string
rmid mid 0 1g
vib iota ibota dc 0
vinj inj 0 dc 0.4
xamp vdd 0 inp inn gate ibota vcas sense vdd ota
vinp inp 0 {vdd-0.35}
vinn inn 0 {vdd-0.15}
vsense sense 0 0.6
xdist vdd 0 gate pc o0 o1 o2 o3 pd mirror
vpc pc 0 0.65
vo0 o0 0 0.65
vo1 o1 0 0.65
vo2 o2 0 0.65
vo3 o3 0 0.65

.control
set num_threads=1
op
let pc = abs(i(vpc))*1e6
let ib = abs(i(vib))*1e6
let ratio = pc/ib
let vsg = v(vdd) - v(gate)
echo "ib_ua = $&ib"
echo "ceiling_ua = $&pc"
echo "ceiling_ib = $&ratio"
echo "gate_vsg = $&vsg"
.endc
.end
