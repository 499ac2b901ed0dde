v {xschem version=3.4.7 file_version=1.2
* paddock_bias with the pins of iout0 and iout1 drawn at each other's place, for the port check
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -130 -120 130 -120 {}
L 4 130 -120 130 120 {}
L 4 130 120 -130 120 {}
L 4 -130 120 -130 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -150 -90 -130 -90 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 -10 -130 -10 {}
L 4 -150 50 -130 50 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 130 60 150 60 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -152.5 -92.5 -147.5 -87.5 {name=vcas dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=trim0 dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=trim1 dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=trim2 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=en dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=iout0 dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=iout1 dir=out}
B 5 147.5 17.5 152.5 22.5 {name=iout2 dir=out}
B 5 147.5 57.5 152.5 62.5 {name=iout3 dir=out}
T {vdd} -10 -115 0 0 0.2 0.2 {}
T {vss} -10 103 0 0 0.2 0.2 {}
T {vcas} -125 -97 0 0 0.2 0.2 {}
T {trim0} -125 -57 0 0 0.2 0.2 {}
T {trim1} -125 -37 0 0 0.2 0.2 {}
T {trim2} -125 -17 0 0 0.2 0.2 {}
T {en} -125 43 0 0 0.2 0.2 {}
T {iout1} 125 -67 0 1 0.2 0.2 {}
T {iout0} 125 -27 0 1 0.2 0.2 {}
T {iout2} 125 13 0 1 0.2 0.2 {}
T {iout3} 125 53 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 135 -140 0 0 0.2 0.2 {}
