* core: IB, k IB and the gate step, bmcore into the replica's string
vsup vdd 0 {vdd}
vcasq vcas 0 {vcas}
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
xcore vdd 0 trim0 trim1 trim2 vdd stopc sbotc injc iota pd bmcore
vstop stopc stop dc 0
vsbot sbot sbotc dc 0
vinj injc inj dc 0
viota iota 0 dc 0.4
xrep vdd 0 vcas vc vc stop sbot inj d1 d2 g1 replica
vvc vc 0 dc 0.6

* Rref as the gm bench reads it
xstr rtop rg2 rvc rg1 rbot 0 reference_string
vrtop rtop 0 dc 0.75
vrbot rbot 0 dc 0.55

.control
set num_threads=1
@POINTS@
.endc
.end
