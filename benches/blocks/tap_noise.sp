tap_noise: R1's thermal noise at the bias_tap's filter node, against 4kT R1

* tap fed with a typical output current, RF cell and cascode on its gate
ibias 0 iin dc 125u ac 1
xtap iin rfg 0 bias_tap
xrf rfx rfg 0 0 sg13_lv_nmos w=48u l=0.13u ng=24
xcas rfd vcas rfx 0 sg13_lv_nmos w=48u l=0.13u ng=24
vcasq vcas 0 {vcas}
vrfs rfd 0 {vrf}

* R1 measured in place by a small current through R2 and R1 into the diode
itest 0 rfg dc 0

* plain resistor, whose own noise gives 4kT at the corner's temperature
rcal cal 0 1meg
gcal 0 cal iin 0 1e-12

.nodeset v(iin)=0.65 v(rfg)=0.7

.control
set num_threads=1
alter itest dc=100n
op
let r1 = (v(xtap.filt) - v(iin))/100e-9
alter itest dc=0

* R1's strips one by one from the noise summary at 1 kHz, far below the
* filter's pole. The diode's flicker noise dominates the filter node there,
* so R1 is read from its own terms rather than by difference.
noise v(xtap.filt) ibias lin 1 1k 1k 1
let total = onoise_spectrum
let strips = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let strips = strips + "onoise_n.xtap.xr1s{$k}.nr1"^2
end
noise v(cal) ibias lin 1 1k 1k
let fourkt = onoise_spectrum^2/1e6

let ratio = noise1.strips/(fourkt*op1.r1)
let r1k = op1.r1/1e3
let density = sqrt(noise1.strips)*1e9
let expected = sqrt(fourkt*op1.r1)*1e9
let filter = noise1.total*1e9
echo "r1_kohm = $&r1k"
echo "r1_noise_nv = $&density"
echo "thermal_nv = $&expected"
echo "r1_noise_ratio = $&ratio"
echo "filter_noise_nv = $&filter"
.endc
.end
