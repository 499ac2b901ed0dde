* testbench netlist in Latin-1, which the checker does not read
xbias vdd 0 vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3 paddock_bias µA
.end
