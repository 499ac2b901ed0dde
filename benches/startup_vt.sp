* startup_vt: release from vc held near Vt, supply settled
.include $ROOT/benches/release.spice

vsupc vddc 0 dc {vdd}
vcasc vcasqc 0 dc {vcas}
.ic v(xcase.xbias.vc)=0.45
.end
