* mirror: outputs against PC, each into a source at the tap's gate voltage
vsup vdd 0 {vdd}
vgate gate 0 dc 0.7
xmir vdd 0 gate pc o0 o1 o2 o3 0 mirror
vpc pc 0 dc 0.6
vo0 o0 0 dc 0.6
vo1 o1 0 dc 0.6
vo2 o2 0 dc 0.6
vo3 o3 0 dc 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
