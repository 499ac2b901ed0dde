+ vdd 0 vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3 paddock_bias
* a continuation line before any statement
.end
