v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname acg=@acg"
template="name=xl0 acg=0"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iout dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vcas dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vrf dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {iout} -55 -7 0 0 0.2 0.2 {}
T {vcas} -55 33 0 0 0.2 0.2 {}
T {vrf} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 43 0 0 0.2 0.2 {}
T {@symname} -35 -30 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
