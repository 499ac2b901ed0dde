* replica: laws of a pair half and of MC, string unbiased so that g1 = g2 = vc
* The loads carry no current (d1 and d2 are held at their top), so the
* cascodes' currents are read at the sources on d1 and d2. M2's drain is held
* at inj's voltage from the core run, where it sits when the servo balances.
vsup vdd 0 {vdd}
vcasq vcas 0 {vcas}
vvc vc 0 dc 0.6
vd1 d1 0 dc {vdd}
vd2 d2 0 dc {vdd}
vinj inj 0 dc 0.4
xrep vdd 0 vcas vc vc stop sbot inj d1 d2 g1 replica

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
