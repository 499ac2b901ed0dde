* startup_vt: release from vc held near Vt, supply settled
.param reference=1 case=1
.control
set measure=2
.endc
.include $ROOT/benches/transient.spice

vsupc vddc 0 dc {vdd}
vcasc vcasqc 0 dc {vcas}
venc enc vddc dc 0
.ic v(xcase.xbias.vc)=0.45
.end
