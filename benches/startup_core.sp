* startup_core: release of the core from its zero state, supply settled
.include $ROOT/benches/release.spice

vsupc vddc 0 dc {vdd}
vcasc vcasqc 0 dc {vcas}
.ic v(xcase.xbias.xcore.pg)={vdd} v(xcase.xbias.xcore.ng)=0
.end
