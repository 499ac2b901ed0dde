* mirror: PC and four outputs on the servo gate line

.subckt mirror vdd vss gate pc iout0 iout1 iout2 iout3 pd uw=240u ul=0.5u ung=24
* PC feeds MC (4 fingers) and each output a bias_tap diode (2 fingers) at
* MC's density, so PC is two output units and every drain sits near vc.
* There are no cascodes, because vdd less one tap Vgs leaves only 0.42 V
* at ss_hot. The units are wide for a low Vdsat (0.165 V at ss_hot) and
* stay at l=0.5u, because a longer gate loads the OTA's output and costs
* phase margin. Fingers stay at 10 um, because wider fingers of the kit's
* PMOS need more Vsg at the same density.
xpc  pc    gate vdd vdd sg13_lv_pmos w={2*uw} l={ul} ng={2*ung}
xpo0 iout0 gate vdd vdd sg13_lv_pmos w={uw} l={ul} ng={ung}
xpo1 iout1 gate vdd vdd sg13_lv_pmos w={uw} l={ul} ng={ung}
xpo2 iout2 gate vdd vdd sg13_lv_pmos w={uw} l={ul} ng={ung}
xpo3 iout3 gate vdd vdd sg13_lv_pmos w={uw} l={ul} ng={ung}

* power-down
* Each output is the input of a bias tap, so its diode and the RF gate
* behind R1 and R2 follow it to vss. A pull-down on the filter node would
* leak across R1 and move the RF gate.
xoff0 iout0 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff1 iout1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff2 iout2 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff3 iout3 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Wire loads
xw0 gate vss cparasitic c=40f
.ends mirror
