* bias_tap: diode, filter and gate feed of one RF cell

.subckt bias_tap iin rfg vss
* 1/12 of the RF cell, so its gate sits at the cell's bias
xd iin iin vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* Filter: diode, R1, cap to vss, R2, RF gate. The cap sits between the
* two resistors to keep it off the RF gate, so 2.4 GHz sees R2 only.
* Pole (R1 + 1/gm) * C near 1.6 us; R2 is large against the gate's
* 1 kOhm at 2.4 GHz.
xr1 iin  filt vss rppd w=1u l=96u b=1
xc1 filt vss cap_cmim w=73u l=73u
xc2 filt vss cap_cmim w=73u l=73u
xc3 filt vss cap_cmim w=73u l=73u
xc4 filt vss cap_cmim w=73u l=73u
xr2 filt rfg  vss rppd w=1u l=38u b=1
.ends bias_tap
