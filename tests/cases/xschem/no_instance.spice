* testbench netlist with the generator left out
vsup vdd 0 1.2
rl1 iout1 0 4.7k m=1
xl0 iout0 vcas vrf 0 rf_load acg=0
.end
