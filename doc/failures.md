# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are schematic unless marked otherwise.

## gm of 18 mS is out of reach of the RF cell

The cascoded RF cell (24 fingers of 2 um at 0.13 um, cascode gate at 1.0 V) peaks at 16.1 mS at tt and 12.0 mS at ss_hot, because the cascode pushes the lower device into triode as the current rises. At 1.5 mA it gives 12.0 mS (tt, 27 C). The servo holds gm = 1/Rref for whatever Rref the string defines, so we size Rref for the cell's 1.5 mA bias, which gives about 12 mS at typical, and keep the 18 mS nominal as a stated deviation (README, results). Found with a DC sweep of the cascoded cell at each corner.

## bmcore

- sbot was 2 to 5 % high, which moved the bank ratio by up to 1.2 %. A self-biased NMOS cascode on a weak-inversion diode of 0.26 to 0.3 V could not keep both the mirror and its cascode saturated when hot. Fixed with a plain diode and a one-finger bias branch (a diode under a cascode diode) that sets the cascode line nc.
- The bank ratio was 0.4 % off. The PMOS mirrors sat at 0.14 V of Vsd, on their knee, so a 2 mV difference in cascode Vsg was enough. Fixed by raising the resistor that sets the cascode line (mirror Vsd 0.19 V at tt), 4u/2u mirror fingers and 8u/1u cascodes.
- IB rose with the supply through DIBL on the 4x core device. Fixed by cascoding that device from nc.
- The core was stuck partly on at ff_cold. The start-up pull-up (0.3u/10u) beat a one-finger sense device, so the kick device fed 417 nA into the PMOS gate line and IB was 10 % high and supply dependent. Fixed with a 5-finger sense device and a 0.3u/20u pull-up.
- The kick device leaked 36 nA at ff_hot (0.23 % of IB) as a 1u/1u device at 3 mV of Vgs. Changed to 0.3u/4u, now 7.8 nA.
- The stop output cannot hold its ratio to 0.5 % above 0.90 V (ss_cold) and 0.80 V (ss_hot) at 1.08 V, because the cascoded PMOS output needs about 0.23 to 0.35 V. The string top sits near 0.76 V at both corners, so the string's own range fits; not changed.

## fT extractor

- scikit-rf read a Touchstone 1.x file whose frequency falls as one S row followed by noise data, so a whole file became one frequency without an error. The extractor now refuses a row whose frequency does not rise and checks the count of frequencies against the rows.
- scikit-rf reads the data as one flat list of numbers, so a short row followed by a long one was accepted. Every row is now checked for exactly nine finite numbers first.
- PSP's cgg is intrinsic only (20.8 fF at tt against 62.8 fF with the overlaps cgsol and cgdol), so gm/(2 pi cgg) read about 100 GHz. The bench's cross-check sums all three.
