* generator: the whole circuit on transistors, gm x Rref of every loaded RF cell
vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
vt0 trim0 0 dc {vdd}
vt1 trim1 0 dc {vdd}
vt2 trim2 0 dc 0
xdut vdd 0 vcas vrf trim0 trim1 trim2 vdd dut acg=1

.control
set num_threads=1
@POINTS@
.endc
.end
