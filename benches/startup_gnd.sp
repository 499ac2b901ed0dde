* startup_gnd: release from a gate line held at vss, supply settled
.include $ROOT/benches/release.spice

vsupc vddc 0 dc {vdd}
vcasc vcasqc 0 dc {vcas}
.ic v(xcase.xbias.gate)=0
.end
