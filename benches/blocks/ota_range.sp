ota range bench: gain, offset and phase margin at the ends of the input range and of the bias current

* One open-loop OTA with its own supply, held at out = vdd - target by a
* slow loop through inn, with an AC source on inp. The cases at 0.65 sit
* past the PC ceiling and are kept as listed misses; those at 0.32 sit
* inside the generator's range of the gate line.
.subckt case inp inn out vcm=0.15 ibias=10u target=0.65
vsupply vdd 0 {vdd}
ibias vdd ib {ibias}
vinp drive vdd dc {-vcm} ac 1
rinp drive inp 1k
bexcess excess 0 v=v(out)-v(vdd)+{target}
rslow excess slow 1e9
cslow slow 0 1
binn back 0 v=v(vdd)-{vcm}+v(slow)
rinn back inn 1k

* guard inputs: vcas present, replica sense above its start-up threshold
vcasb vcasb 0 {vcas}
vsense sense 0 0.6

xota vdd 0 inp inn out ib vcasb sense vdd ota
cload out vdd 2p
.ends case

xcm03 inp_cm03 inn_cm03 out_cm03 case vcm=0.03
xcm30 inp_cm30 inn_cm30 out_cm30 case vcm=0.30
xib6 inp_ib6 inn_ib6 out_ib6 case ibias=6u
xib16 inp_ib16 inn_ib16 out_ib16 case ibias=16u
xcm03in inp_cm03in inn_cm03in out_cm03in case vcm=0.03 target=0.32
xcm30in inp_cm30in inn_cm30in out_cm30in case vcm=0.30 target=0.32
xib6in inp_ib6in inn_ib6in out_ib6in case ibias=6u target=0.32
xib16in inp_ib16in inn_ib16in out_ib16in case ibias=16u target=0.32

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp_cm03) v(inn_cm03) v(out_cm03) v(inp_cm30) v(inn_cm30) v(out_cm30)
save v(inp_ib6) v(inn_ib6) v(out_ib6) v(inp_ib16) v(inn_ib16) v(out_ib16)
save v(inp_cm03in) v(inn_cm03in) v(out_cm03in) v(inp_cm30in) v(inn_cm30in) v(out_cm30in)
save v(inp_ib6in) v(inn_ib6in) v(out_ib6in) v(inp_ib16in) v(inn_ib16in) v(out_ib16in)

op
foreach name cm03 cm30 ib6 ib16 cm03in cm30in ib6in ib16in
  let offset = 1000*(v(inp_$name)-v(inn_$name))
  echo "offset_{$name}_mv = $&offset"
end

ac dec 50 1 1g

* Each case has its own measure names, so a unity crossing that is not
* found leaves no other case's figure behind and the run reports an error.
foreach name cm03 cm30 ib6 ib16 cm03in cm30in ib6in ib16in
  let gain = vdb(out_$name)
  let phase = 180/pi*cph(v(out_$name))
  meas ac gain_10hz_$name find gain at=10
  meas ac unity_hz_$name when gain=0
  meas ac phase_unity_$name find phase when gain=0
  let ugf = unity_hz_$name/1e6
  let margin = 180+phase_unity_$name
  let low = gain_10hz_$name
  echo "gain_{$name}_db = $&low"
  echo "ugf_{$name}_mhz = $&ugf"
  echo "pm_{$name}_deg = $&margin"
  unlet ugf margin low
end
.endc
.end
