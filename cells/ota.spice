* ota: two-stage Miller OTA of the servo loop
.subckt ota vdd vss inp inn out ib vcas sense en

* bias reference
xbias foot ib vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 2.5 uA a finger at 10 uA, the unit of every mirror below
xbiascas ib cascode foot vss sg13_lv_nmos w=8u l=0.5u ng=4 $ puts foot at the sink's drain voltage, so the 16:4 ratio holds
xtail tail ib vss vss sg13_lv_nmos w=2u l=1u ng=1
xcasref pbias ib vss vss sg13_lv_nmos w=2u l=1u ng=1
xcasdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xcasfeed cascode pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xcascode cascode cascode vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ narrow, same L as the mirror, so foot tracks Vgs over corners

* input pair
* Each side is a self-cascode. The short upper device has the high Vt of
* L = 0.13u and keeps the pair out of triode with the inputs 30 mV below vdd.
* Its area sets most of the random offset.
xlower1 mid1 inp tail vss sg13_lv_nmos w=1u l=4u ng=1
xupper1 first inp mid1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xlower2 mid2 inn tail vss sg13_lv_nmos w=1u l=4u ng=1
xupper2 mirror inn mid2 vss sg13_lv_nmos w=16u l=0.13u ng=8
xload1 mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 $ weak inversion for a low Vsg
xload2 first mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* output stage
xdrive out first vdd vdd sg13_lv_pmos w=408u l=0.5u ng=102 $ same current density as the load, which nulls the systematic offset
xsinkcas out cascode sink vss sg13_lv_nmos w=32u l=0.5u ng=16 $ without it the sink sets the gain and the supply tracking
xsink sink ib vss vss sg13_lv_nmos w=32u l=1u ng=16 $ 40 uA

* compensation
xnull first zero vss rppd w=2u l=20u b=0 $ about 2.7 kOhm, three times 1/gm of xdrive, so the zero sits in the left half plane near 40 MHz
* Six 14 x 22 um units, as drawn, for 2.77 pF (0.78 MHz at tt)
xmiller1 zero out cap_cmim w=14u l=22u
xmiller2 zero out cap_cmim w=14u l=22u
xmiller3 zero out cap_cmim w=14u l=22u
xmiller4 zero out cap_cmim w=14u l=22u
xmiller5 zero out cap_cmim w=14u l=22u
xmiller6 zero out cap_cmim w=14u l=22u

* servo start-up
* One finger at the replica's lower gate carries a quarter of I1. While it
* carries less than the 2.5 uA pull-up, sdet is high, and 5 uA pulls first
* up. That overrides the 2.5 uA first stage, turns xdrive off and lets the
* 40 uA sink take the gate line down, so the servo leaves its zero state.
xsdsen sdet sense vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsdref sdet pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xsdinp sdetn sdet vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsdinn sdetn sdet vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsdlim sdsrc pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xsdsw  first sdetn sdsrc vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PC current ceiling
* A twelfth of PC (4 of its 48 fingers of 10 um) against 17 bias units
* (about 4.3 IB) sets the ceiling near 52 IB, twice PC at ss_cold and below
* the state where the replicas saturate and the error reverses. Above it
* csen rises and pulls first down.
* The lift is long and weak, so the ceiling holds the gate line in a linear
* loop. A strong lift made it fire in bursts during the supply ramp.
xcsen csen out vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xcref csen ib vss vss sg13_lv_nmos w=34u l=1u ng=17
xclift first csen vss vss sg13_lv_nmos w=0.3u l=8u ng=1

* D1 guard
* Conducts only while D1 is below vcas - Vt, where the replica cascode
* leaves saturation; it then pulls first down and lifts the gate line.
* The diode blocks the reverse path: below about 1 V of supply first
* falls under vcas - Vt, and without it the guard fed D1's current into
* first, an offset that raised the output current as the supply fell.
xd1d first first d1s vss sg13_lv_nmos w=1u l=2u ng=1
xd1g d1s vcas inp vss sg13_lv_nmos w=2u l=0.13u ng=1

* power-down
* The bias is pulled to vss in bmcore. These hold the PMOS gates at vdd,
* the gate line among them, so the mirror is off, and sdet high, so the
* servo's start-up is armed for the wake.
xofffirst first en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffout out en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffpbias pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffmirror mirror en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffsdet sdet en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends ota
