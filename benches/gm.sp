* gm: gm x Rref of every loaded RF cell
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/nodesets.spice

vsup vdd 0 {vdd}
vcasq vcasq 0 {vcas}
rcas vcasq vcas 1k
vrfs vrf 0 {vrf}
xdut vdd 0 vcas vrf vdd vdd 0 vdd dut acg=1

.control
set num_threads=1
op
let rs = 0.2/abs(v.xdut.vrtop#branch)
let rref = rs/180
echo "rref_ohm = $&rref"
let i0 = v.xdut.xl0.vd#branch
let idma = i0*1e3
let ioua = v.xdut.xl0.vin#branch*1e6
echo "id_ma = $&idma"
echo "iout_ua = $&ioua"

* Vds of the pair and of the RF cell
let vdsm1 = v(xdut.xbias.xrep.x1)
let vdsm2 = v(xdut.xbias.inj)
let vdsrf = v(xdut.xl0.rfx)
let offm1 = abs(vdsm1 - vdsrf)*1e3
let offm2 = abs(vdsm2 - vdsrf)*1e3
let vdsmatch = offm1
if offm2 > offm1
  let vdsmatch = offm2
end
echo "vds_m1_v = $&vdsm1"
echo "vds_m2_v = $&vdsm2"
echo "vds_rf_v = $&vdsrf"
echo "vds_match_mv = $&vdsmatch"

* top of the replica's gate string, on bmcore's stop output
let top = v(xdut.xbias.stop)
echo "string_top_v = $&top"

* gm at 100 kHz, far below the gate's own pole. The tap's filter node is
* not an AC ground at 100 kHz, so the gate's charging current through R2
* and R1 takes about 1 % of the source's swing; gm is taken against the RF
* gate's own AC voltage.
ac lin 1 100k 100k
let g0 = abs(v.xdut.xl0.vd#branch)/abs(v(xdut.xl0.rfgate))*op1.rref
let g1 = abs(v.xdut.xl1.vd#branch)/abs(v(xdut.xl1.rfgate))*op1.rref
let g2 = abs(v.xdut.xl2.vd#branch)/abs(v(xdut.xl2.rfgate))*op1.rref
let g3 = abs(v.xdut.xl3.vd#branch)/abs(v(xdut.xl3.rfgate))*op1.rref
let gm = abs(v.xdut.xl0.vd#branch)/abs(v(xdut.xl0.rfgate))*1000
echo "gm_ms = $&gm"
echo "gm_rref0 = $&g0"
echo "gm_rref = $&g0"
echo "gm_rref = $&g1"
echo "gm_rref = $&g2"
echo "gm_rref = $&g3"

* leakage across R1: each RF gate against its tap, from the operating point
setplot op1
foreach n 0 1 2 3
  let offset = 1000*abs(v(xdut.xl{$n}.tap) - v(xdut.xl{$n}.rfgate))
  echo "tap_offset_mv = $&offset"
end
.endc
.end
