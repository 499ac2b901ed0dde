* model: the compiled Verilog-A model, outputs into sources at a tap's gate voltage
vsup vdd 0 {vdd}
vt0 trim0 0 dc {vdd}
vt1 trim1 0 dc {vdd}
vt2 trim2 0 dc 0
vo0 o0 0 dc 0.6
vo1 o1 0 dc 0.6
vo2 o2 0 dc 0.6
vo3 o3 0 dc 0.6
nbias vdd 0 trim0 trim1 trim2 vdd o0 o1 o2 o3 gmr0 gmr1 gmr2 gmr3 fitted

.control
set num_threads=1
@POINTS@
.endc
.end
