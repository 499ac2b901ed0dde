ft_rfcell: fT of the cascoded RF cell from a two-port S-parameter run

* wrs2p needs the reference resistance of the ports
.csparam Rbase=50

* gate bias-T, port 1
vgate gbias 0 dc 0.66
lgate gbias g 100
cgate port1 g 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50

* RF cell and cascode
xcell x g 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
xcascode d cas x 0 sg13_lv_nmos w=48u l=0.13u ng=24
vcas cas 0 dc {vcas}

* drain bias-T, port 2
vrf rf 0 dc {vrf}
ldrain rf d 100
cdrain port2 d 1
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* bias and the device's own gm/(2 pi Cgg)
op
let id_ma = -i(vrf) * 1e3
let vx = v(x)
let gm_ms = @n.xcell.nsg13_lv_nmos[gm] * 1e3
let cgg_ff = (@n.xcell.nsg13_lv_nmos[cgg] + @n.xcell.nsg13_lv_nmos[cgsol] + @n.xcell.nsg13_lv_nmos[cgdol]) * 1e15
let ft_op_ghz = 1e3 * gm_ms / (2 * pi * cgg_ff)
print id_ma vx gm_ms cgg_ff ft_op_ghz

* wrs2p writes 7 digits, so S11 is so close to 1 below about 10 MHz that
* |H21| turns noisy there. Start the sweep at 10 MHz.
sp dec 20 10meg 200g
wrs2p ft.s2p

* The extractor is named from the run folder, build/blocks/ft_rfcell/CORNER.
shell python3 ../../../../measure/ft.py ft.s2p || echo "ft: error: extractor failed"
.endc

.end
