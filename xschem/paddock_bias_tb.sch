v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {paddock_bias at trim code 011, enabled, with iout0 into an RF cell (rf_load of the bench fixture)} -700 -520 0 0 0.4 0.4 {}
T {Netlisted for the port check only. It needs the cell netlists, the fixture's rf_load and the PDK models before it simulates.} -700 -480 0 0 0.3 0.3 {}
N 150 -60 420 -60 {lab=iout0}
C {paddock_bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 0 -140 1 1 {name=lvdd lab=vdd}
C {gnd.sym} 0 140 0 0 {name=lvss lab=0}
C {lab_pin.sym} -150 -90 0 0 {name=lvcas lab=vcas}
C {lab_pin.sym} -150 -50 0 0 {name=ltrim0 lab=trim0}
C {lab_pin.sym} -150 -30 0 0 {name=ltrim1 lab=trim1}
C {lab_pin.sym} -150 -10 0 0 {name=ltrim2 lab=trim2}
C {lab_pin.sym} -150 50 0 0 {name=len lab=en}
C {lab_pin.sym} 150 -60 0 1 {name=liout0 lab=iout0}
C {lab_pin.sym} 150 -20 0 1 {name=liout1 lab=iout1}
C {lab_pin.sym} 150 20 0 1 {name=liout2 lab=iout2}
C {lab_pin.sym} 150 60 0 1 {name=liout3 lab=iout3}
C {rf_load.sym} 500 -60 0 0 {name=xl0 acg=0}
C {lab_pin.sym} 420 -20 0 0 {name=lxl0vcas lab=vcas}
C {lab_pin.sym} 500 -140 1 1 {name=lxl0vrf lab=vrf}
C {gnd.sym} 500 20 0 0 {name=lxl0vss lab=0}
C {res.sym} 700 300 0 0 {name=rl1 value=4.7k}
C {lab_pin.sym} 700 270 1 1 {name=lrl1 lab=iout1}
C {gnd.sym} 700 330 0 0 {name=lrl1vss lab=0}
C {res.sym} 800 300 0 0 {name=rl2 value=4.7k}
C {lab_pin.sym} 800 270 1 1 {name=lrl2 lab=iout2}
C {gnd.sym} 800 330 0 0 {name=lrl2vss lab=0}
C {res.sym} 900 300 0 0 {name=rl3 value=4.7k}
C {lab_pin.sym} 900 270 1 1 {name=lrl3 lab=iout3}
C {gnd.sym} 900 330 0 0 {name=lrl3vss lab=0}
C {vsource.sym} -700 -350 0 0 {name=vsup value=1.2}
C {lab_pin.sym} -700 -380 1 1 {name=lvsup lab=vdd}
C {gnd.sym} -700 -320 0 0 {name=lvsupvss lab=0}
C {vsource.sym} -600 -350 0 0 {name=vrfs value=1.2}
C {lab_pin.sym} -600 -380 1 1 {name=lvrfs lab=vrf}
C {gnd.sym} -600 -320 0 0 {name=lvrfsvss lab=0}
C {vsource.sym} -500 -350 0 0 {name=vcasq value=1.0}
C {lab_pin.sym} -500 -380 1 1 {name=lvcasq lab=vcasq}
C {gnd.sym} -500 -320 0 0 {name=lvcasqvss lab=0}
C {res.sym} -400 -350 0 0 {name=rcas value=1k}
C {lab_pin.sym} -400 -380 1 1 {name=lrcasp lab=vcasq}
C {lab_pin.sym} -400 -320 3 1 {name=lrcasm lab=vcas}
C {res.sym} -300 -350 0 0 {name=ren value=1k}
C {lab_pin.sym} -300 -380 1 1 {name=lrenp lab=vdd}
C {lab_pin.sym} -300 -320 3 1 {name=lrenm lab=en}
C {res.sym} -200 -350 0 0 {name=rtrim0 value=1k}
C {lab_pin.sym} -200 -380 1 1 {name=lrtrim0p lab=vdd}
C {lab_pin.sym} -200 -320 3 1 {name=lrtrim0m lab=trim0}
C {res.sym} -100 -350 0 0 {name=rtrim1 value=1k}
C {lab_pin.sym} -100 -380 1 1 {name=lrtrim1p lab=vdd}
C {lab_pin.sym} -100 -320 3 1 {name=lrtrim1m lab=trim1}
C {res.sym} 0 -350 0 0 {name=rtrim2 value=1k}
C {lab_pin.sym} 0 -380 1 1 {name=lrtrim2p lab=trim2}
C {gnd.sym} 0 -320 0 0 {name=lrtrim2vss lab=0}
