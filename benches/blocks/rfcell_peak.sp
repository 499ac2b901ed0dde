rfcell_peak: the highest gm of the cascoded RF cell, cascode gate at vcas

* RF cell and its cascode, as loaded by every output
xcell x g 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
xcascode d cas x 0 sg13_lv_nmos w=48u l=0.13u ng=24
vcas cas 0 dc {vcas}
vrf d 0 dc {vrf}
vg g 0 dc 0.5

.options method=gear reltol=1e-4
.control
set num_threads=1
dc vg 0.3 1.0 1m
let id = -i(vrf)
let gm = deriv(id)
let peak_ms = vecmax(gm)*1e3
echo "gm_peak_ms = $&peak_ms"
.endc
.end
