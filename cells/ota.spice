* ota: two-stage Miller OTA of the servo loop
.subckt ota vdd vss inp inn out ib cc_w=36u rz_l=20u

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
xnull first zero vss rppd w=2u l={rz_l} b=0 $ about 2.7 kOhm, three times 1/gm of xdrive, so the zero sits in the left half plane near 40 MHz
xmiller zero out cap_cmim w={cc_w} l=36u $ 2 pF at 36u gives 1.1 MHz at tt

* wire loads
xwire1 first vss cparasitic c=5f
xwire2 mirror vss cparasitic c=5f
xwire3 tail vss cparasitic c=5f
xwire4 cascode vss cparasitic c=5f
xwire5 out vss cparasitic c=5f
.ends ota
