ota range bench: gain, offset and phase margin at the ends of the input range and of the bias current

* One open-loop OTA with its own supply, held at out = vdd - 0.32 by a slow
* loop through inn, with an AC source on inp.
.subckt case inp inn out vcm=0.15 ibias=10u
vsupply vdd 0 {vdd}
ibias vdd ib {ibias}
vinp drive vdd dc {-vcm} ac 1
rinp drive inp 1k
bexcess excess 0 v=v(out)-v(vdd)+0.32
rslow excess slow 1e9
cslow slow 0 1
binn back 0 v=v(vdd)-{vcm}+v(slow)
rinn back inn 1k

* guard inputs: vcas present, replica sense above its start-up threshold
vcasb vcasb 0 {vcas}
vsense sense 0 0.6

xota vdd 0 inp inn out ib vcasb sense ota
cload out vdd 2p
.ends case

xcm03 inp_cm03 inn_cm03 out_cm03 case vcm=0.03
xcm30 inp_cm30 inn_cm30 out_cm30 case vcm=0.30
xib6 inp_ib6 inn_ib6 out_ib6 case ibias=6u
xib16 inp_ib16 inn_ib16 out_ib16 case ibias=16u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp_cm03) v(inn_cm03) v(out_cm03) v(inp_cm30) v(inn_cm30) v(out_cm30)
save v(inp_ib6) v(inn_ib6) v(out_ib6) v(inp_ib16) v(inn_ib16) v(out_ib16)

op
foreach name cm03 cm30 ib6 ib16
  let offset = 1000*(v(inp_$name)-v(inn_$name))
  echo "offset_{$name}_mv = $&offset"
end

ac dec 50 1 1g
foreach name cm03 cm30 ib6 ib16
  let gain = vdb(out_$name)
  let phase = 180/pi*cph(v(out_$name))
  meas ac gain_10hz find gain at=10
  meas ac unity_hz when gain=0
  meas ac phase_unity find phase when gain=0
  let ugf = unity_hz/1e6
  let margin = 180+phase_unity
  echo "gain_{$name}_db = $&gain_10hz"
  echo "ugf_{$name}_mhz = $&ugf"
  echo "pm_{$name}_deg = $&margin"
end
.endc
.end
