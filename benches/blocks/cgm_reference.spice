* cgm_reference: plain beta-multiplier constant-gm reference on rppd

* Beta multiplier on rppd with a K = 4 NMOS pair. Square law gives
* gm(xn1) = 2 (1 - 1/sqrt(K)) / R = 1/R, and the RF cell is biased from the
* same current through four mirror outputs.
.subckt cgm_reference vdd vss iout0 iout1 iout2 iout3 lcore=1u lset=37.3u

* core
* lcore = 1u keeps xn1 near the square law; W/L = 2 puts it well into
* strong inversion at 31 uA, with ng at most 0.68 V, so xp1 keeps its Vsd
* at 1.08 V. lcore = 0.13u is the RF cell's own length.
xn1   ng    ng   vss  vss  sg13_lv_nmos w=2u l={lcore} ng=1
* four units of xn1, so IR = Vov(xn1)/2
xn2   pg    ng   nr   vss  sg13_lv_nmos w=8u l={lcore} ng=4
* w=2u for precision; lset sets 31 uA in the core and 122 uA an output at tt
xrset nr    vss  vss  rppd w=2u l={lset}
* wide PMOS for a low Vsg, so xn2 stays saturated at ss_hot, 1.08 V
xp1   ng    pg   vdd  vdd  sg13_lv_pmos w=32u l=1u ng=8
xp2   pg    pg   vdd  vdd  sg13_lv_pmos w=32u l=1u ng=8

* start-up
* The weak pull-up holds su high only while ng is dead, and xkick then
* pulls the PMOS gate line down. Once ng conducts, xsen wins and su sits a
* few mV above vss, so xkick is off.
xsup  su    vss  vdd  vdd  sg13_lv_pmos w=0.3u l=20u ng=1
xsen  su    ng   vss  vss  sg13_lv_nmos w=2u l={lcore} ng=1
xkick pg    su   vss  vss  sg13_lv_nmos w=0.3u l=4u ng=1

* outputs, four units of xp2 each
xo0   iout0 pg   vdd  vdd  sg13_lv_pmos w=128u l=1u ng=32
xo1   iout1 pg   vdd  vdd  sg13_lv_pmos w=128u l=1u ng=32
xo2   iout2 pg   vdd  vdd  sg13_lv_pmos w=128u l=1u ng=32
xo3   iout3 pg   vdd  vdd  sg13_lv_pmos w=128u l=1u ng=32
.ends cgm_reference
