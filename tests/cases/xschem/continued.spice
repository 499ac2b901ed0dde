* testbench netlist with the call split over continuation lines
XBIAS vdd 0 vcas trim0 trim1 trim2 ; supplies, cascode and trim
+ en iout0 iout1
+ iout2 iout3 PADDOCK_BIAS
.end
