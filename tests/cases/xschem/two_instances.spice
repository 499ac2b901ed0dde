* testbench netlist that calls the generator twice
xbias vdd 0 vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3 paddock_bias
xspare vdd 0 vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3 paddock_bias
.end
