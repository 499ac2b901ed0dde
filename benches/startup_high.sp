* startup_high: release from a gate line held at vdd, supply settled
.include $ROOT/benches/release.spice

vsupc vddc 0 dc {vdd}
vcasc vcasqc 0 dc {vcas}
.ic v(xcase.xbias.gate)={vdd}
.end
