ota block bench: gain, phase margin, offset, swing, supply tracking, current, steps and the PC ceiling
.param vcm=0.15 step=0.05

* Holds out at vdd - target through inn with a 1e9 s time constant, so the
* OTA runs open loop at every frequency of interest and in the transient.
.subckt hold vdd inn out target=0.65
bexcess excess 0 v=v(out)-v(vdd)+{target}
rslow excess slow 1e9
cslow slow 0 1
binn drive 0 v=v(vdd)-{vcm}+v(slow)
rsource drive inn 1k
.ends hold

* Each OTA takes its bias from its own core, as in the generator, so the
* bias and the PC ceiling follow IB over the corners. The core's string and
* injection outputs sit at their typical voltages.

* Gain, phase, offset and the rising step, held near the generator's gate
* line (0.31 to 0.49 V below vdd). The wide mirror's ceiling sits 0.42 V
* below vdd at ff_hot, so a level further down reads the ceiling's lift.
vdd1 vdd1 0 {vdd}
xcore1 vdd1 0 vdd1 vdd1 0 vdd1 stop1 sbot1 inj1 ib1 pd1 bmcore
vstop1 stop1 0 0.75
vsbot1 sbot1 0 0.62
vinj1 inj1 0 0.40
vinp1 drive1 vdd1 dc {-vcm} ac 1 pwl(0 {-vcm} 1u {-vcm} 1.01u {step-vcm})
rinp1 drive1 inp1 1k
xhold1 vdd1 inn1 out1 hold target=0.32

* guard inputs: vcas present, replica sense above its start-up threshold
vcasb vcasb 0 {vcas}
vsense sense 0 0.6

viq1 vdd1 vota1 0
xota1 vota1 0 inp1 inn1 out1 ib1 vcasb sense vota1 ota
cload1 out1 vdd1 2p

* falling step, held near the top of the range
vdd2 vdd2 0 {vdd}
xcore2 vdd2 0 vdd2 vdd2 0 vdd2 stop2 sbot2 inj2 ib2 pd2 bmcore
vstop2 stop2 0 0.75
vsbot2 sbot2 0 0.62
vinj2 inj2 0 0.40
vinp2 drive2 vdd2 dc {-vcm} pwl(0 {-vcm} 1u {-vcm} 1.01u {-step-vcm})
rinp2 drive2 inp2 1k
xhold2 vdd2 inn2 out2 hold target=0.25
vib2 ib2 ibota2 0
xota2 vdd2 0 inp2 inn2 out2 ibota2 vcasb sense vdd2 ota
cload2 out2 vdd2 2p

* The generator's own mirror on this output, its PC and outputs into fixed
* levels near vc, so the clamped level reads as PC's current against IB.
xmir2 vdd2 0 out2 pcd2 od20 od21 od22 od23 0 mirror
vpcd2 pcd2 0 0.65
vod20 od20 0 0.65
vod21 od21 0 0.65
vod22 od22 0 0.65
vod23 od23 0 0.65

* supply tracking, both inputs referred to vdd
vdd3 vdd3 0 dc {vdd} ac 1
xcore3 vdd3 0 vdd3 vdd3 0 vdd3 stop3 sbot3 inj3 ib3 pd3 bmcore
vstop3 stop3 0 0.75
vsbot3 sbot3 0 0.62
vinj3 inj3 0 0.40
vinp3 drive3 vdd3 {-vcm}
rinp3 drive3 inp3 1k
xhold3 vdd3 inn3 out3 hold target=0.32
xota3 vdd3 0 inp3 inn3 out3 ib3 vcasb sense vdd3 ota
cload3 out3 vdd3 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd1) v(inp1) v(inn1) v(out1) v(out2) v(vdd3) v(out3) i(viq1) i(vib2) i(vpcd2)

op
let offset_mv = 1000*(v(inp1)-v(inn1))
echo "offset_mv = $&offset_mv"

ac dec 50 1 1g
let gain = vdb(out1)
let phase = 180/pi*cph(v(out1))
meas ac gain_10hz find gain at=10
meas ac unity_hz when gain=0
meas ac phase_unity find phase when gain=0
meas ac phase_5mhz find phase at=5e6
meas ac phase_10mhz find phase at=10e6
echo "gain_db = $&gain_10hz"
let ugf_mhz = unity_hz/1e6
let pm_deg = 180+phase_unity
let pm5_deg = 180+phase_5mhz
let pm10_deg = 180+phase_10mhz
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "pm5_deg = $&pm5_deg"
echo "pm10_deg = $&pm10_deg"
let tracking = db((v(out3)-v(vdd3))/v(vdd3))
meas ac tracking_1mhz find tracking at=1e6
echo "out_vdd_db = $&tracking_1mhz"

tran 5n 21u
meas tran supply_a avg i(viq1) from=0.2u to=0.9u
let iq_ua = 1e6*supply_a
echo "iq_ua = $&iq_ua"
meas tran rise_start find v(out1) at=0.9u
meas tran fall_start find v(out2) at=0.9u

* steps inside the generator's range of the gate line, vdd - 0.32 up to
* vdd - 0.12 and vdd - 0.25 down to vdd - 0.37. With the wide mirror the
* PC ceiling sits 0.40 V (ff_hot) to 0.53 V (ss_cold) below vdd, so a
* falling step to vdd - 0.50 would measure the clamp at four corners.
let rise_range_level = rise_start+0.2
let fall_range_level = fall_start-0.12
meas tran rise_range_end when v(out1)=rise_range_level rise=1
meas tran fall_range_end when v(out2)=fall_range_level fall=1
let rise_range_us = 1e6*(rise_range_end-1u)
let fall_range_us = 1e6*(fall_range_end-1u)
let slew_range_v_us = min(0.2/rise_range_us, 0.12/fall_range_us)
echo "rise_range_us = $&rise_range_us"
echo "fall_range_us = $&fall_range_us"
echo "slew_range_v_us = $&slew_range_v_us"

* PC ceiling: where the falling output is held, against IB from the core.
* The designed ceiling is near 52 IB.
meas tran ceiling_pc avg i(vpcd2) from=19u to=20u
meas tran ceiling_ib avg i(vib2) from=19u to=20u
let ceiling_ratio = abs(ceiling_pc/ceiling_ib)
echo "ceiling_ib = $&ceiling_ratio"

* The full window, vdd - 0.32 up to vdd - 0.05 and vdd - 0.25 down to
* vdd - 0.65. Its falling step runs past the PC ceiling and is kept as a
* listed miss.
let rise_level = rise_start+0.27
let fall_level = fall_start-0.4
meas tran rise_end when v(out1)=rise_level rise=1
meas tran fall_end when v(out2)=fall_level fall=1
let rise_us = 1e6*(rise_end-1u)
let fall_us = 1e6*(fall_end-1u)
let slew_us = max(rise_us, fall_us)
echo "slew_us = $&slew_us"
meas tran top_level find v(out1) at=20u
meas tran bottom_level find v(out2) at=20u
echo "out_min = $&bottom_level"
meas tran supply_level find v(vdd1) at=20u
let ceiling_depth = supply_level-bottom_level
echo "ceiling_below_vdd_v = $&ceiling_depth"
echo "out_max = $&top_level"
.endc
.end
