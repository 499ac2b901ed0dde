* bias_tap: diode, filter and gate feed of one RF cell

.subckt bias_tap iin rfg vss
* 1/12 of the RF cell, so its gate sits at the cell's bias
xd iin iin vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* Filter: diode, R1, cap to vss, R2, RF gate. The cap sits between the
* two resistors to keep it off the RF gate, so 2.4 GHz sees R2 only.
* R1 is 20 straight rppd strips of 0.5 x 50 um in series (about 510 kOhm)
* and the cap two 30 x 30 um cap_cmim units (2.71 pF), written as drawn.
* The pole R1 C sits near 1.4 us at typical, which trades the supply
* rejection at 1 MHz against the RF cell's start-up at ss_hot.
xr1s1 iin r1n1 vss rppd w=0.5u l=50u b=0
xr1s2 r1n1 r1n2 vss rppd w=0.5u l=50u b=0
xr1s3 r1n2 r1n3 vss rppd w=0.5u l=50u b=0
xr1s4 r1n3 r1n4 vss rppd w=0.5u l=50u b=0
xr1s5 r1n4 r1n5 vss rppd w=0.5u l=50u b=0
xr1s6 r1n5 r1n6 vss rppd w=0.5u l=50u b=0
xr1s7 r1n6 r1n7 vss rppd w=0.5u l=50u b=0
xr1s8 r1n7 r1n8 vss rppd w=0.5u l=50u b=0
xr1s9 r1n8 r1n9 vss rppd w=0.5u l=50u b=0
xr1s10 r1n9 r1n10 vss rppd w=0.5u l=50u b=0
xr1s11 r1n10 r1n11 vss rppd w=0.5u l=50u b=0
xr1s12 r1n11 r1n12 vss rppd w=0.5u l=50u b=0
xr1s13 r1n12 r1n13 vss rppd w=0.5u l=50u b=0
xr1s14 r1n13 r1n14 vss rppd w=0.5u l=50u b=0
xr1s15 r1n14 r1n15 vss rppd w=0.5u l=50u b=0
xr1s16 r1n15 r1n16 vss rppd w=0.5u l=50u b=0
xr1s17 r1n16 r1n17 vss rppd w=0.5u l=50u b=0
xr1s18 r1n17 r1n18 vss rppd w=0.5u l=50u b=0
xr1s19 r1n18 r1n19 vss rppd w=0.5u l=50u b=0
xr1s20 r1n19 filt vss rppd w=0.5u l=50u b=0
xc1 filt vss cap_cmim w=30u l=30u
xc2 filt vss cap_cmim w=30u l=30u
xr2 filt rfg  vss rppd w=1u l=38u b=1
.ends bias_tap
