* testbench netlist as xschem writes it for a symbol that is not marked
* spice_primitive: an empty .subckt that would shadow the cell's netlist
xbias vdd 0 vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3 paddock_bias
.subckt paddock_bias vdd vss vcas trim0 trim1 trim2 en iout0 iout1 iout2 iout3
.ends
.end
