cgm_startup: the constant-gm reference from a 10 us supply ramp and from its zero state
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/blocks/cgm_reference.spice

vcasq vcasq 0 {vcas}
rcas  vcasq vcas 1k
vrfs  vrf   0 {vrf}

* 10 us supply ramp
vsup  vdd   0 dc {vdd} pwl(0 0 10u {vdd})
xref  vdd 0 iout0 iout1 iout2 iout3 cgm_reference
xl0   iout0 vcas vrf 0 rf_load
xl1   iout1 vcas vrf 0 rf_load
xl2   iout2 vcas vrf 0 rf_load
xl3   iout3 vcas vrf 0 rf_load

* zero state, supply settled
vsupz vddz  0 dc {vdd}
xrefz vddz 0 ioutz0 ioutz1 ioutz2 ioutz3 cgm_reference
xlz0  ioutz0 vcas vrf 0 rf_load
xlz1  ioutz1 vcas vrf 0 rf_load
xlz2  ioutz2 vcas vrf 0 rf_load
xlz3  ioutz3 vcas vrf 0 rf_load
.ic v(xrefz.ng)=0 v(xrefz.pg)={vdd} v(xrefz.su)={vdd}

.control
set num_threads=1

* operating point for the final current
op
let iout_op = v.xl0.vin#branch

save v.xl0.vin#branch v.xlz0.vin#branch v(xref.su) v(xref.ng) @n.xref.xkick.nsg13_lv_nmos[ids]
tran 20n 60u
let iout = v.xl0.vin#branch
let ioutz = v.xlz0.vin#branch
meas tran final avg iout from=55u to=60u
meas tran finalz avg ioutz from=55u to=60u
let level = 0.95*final
meas tran t95 when iout=level cross=last
let levelz = 0.95*finalz
meas tran t95z when ioutz=levelz cross=last
let last = length(time) - 1
let t95us = t95*1e6
let finalua = final*1e6
let ratio = final/op1.iout_op
let released = finalz/op1.iout_op
let release_us = t95z*1e6
let kick = @n.xref.xkick.nsg13_lv_nmos[ids][last]*1e9
let su = v(xref.su)[last]
echo "t95_us = $&t95us"
echo "iout_final_ua = $&finalua"
echo "final_over_op = $&ratio"
echo "released_over_op = $&released"
echo "release_t95_us = $&release_us"
echo "kick_end_na = $&kick"
echo "su_end_v = $&su"
.endc
.end
