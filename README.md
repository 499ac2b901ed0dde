# paddock-bias

paddock-bias is a gm-servo bias generator for the 2.4 GHz receive front end of a low-power radio on IHP SG13G2. It holds the transconductance of each RF common-source cell (sg13_lv_nmos, 24 fingers of 2 um at 0.13 um under a cascode) at gm = 1/Rref, from 1.08 to 1.32 V and from -40 to 125 C. A beta-multiplier constant-gm reference would set gm only for a square-law device. Here we servo a replica of the RF cell instead: two one-sixth replicas straddle the cell's bias with a gate step dV, and an OTA forces their current difference to k times the core current while dV is the same current times a resistor, so the chord gm of the replica rests on one resistor and one current ratio.

```
            vdd
   +---------+----------------+----------------------+
   |         |                |                      |
 bmcore    replica           ota                   mirror
 IB, k*IB   RL  RL          D1 (+)                 PC --> mc
 trim[2:0]  D1  D2 -------> D2 (-)   gate line --> PO0..PO3 --> iout0..iout3
   |        casc casc        guards                           |
   | stop   M1   M2 <-- inj (k*IB)                         bias_tap x4
   +------> string: top - G2 - vc - G1 - bot <-- sbot      diode 1/12, R1, C, R2
            MC (diode) on vc                               --> RF cell gate

 en --> bmcore (pd = not en) --> ota, mirror: with en low every block is off,
        the gate line sits at vdd and each bias_tap input is pulled to vss
```

| Block | Contents |
|---|---|
| bmcore | beta multiplier on rppd with one Vgs per branch and its start-up branch, PMOS bank for IB and k*IB with k = 30 (0.88 + 0.04 code), a one-device stop output that a small loop holds to a copy of sbot, a clamp that takes the servo's demand down when the stop output runs out of headroom below the supply range, and the power-down inverter and hold devices |
| replica | M1 and M2 (4 single fingers each) with cascodes of two 1.5 um fingers on vcas, MC (diode), loads RL, the gate string with taps at the fraction f = 0.923 |
| ota | two-stage Miller OTA referenced to vdd, servo start-up, PC current ceiling, D1 guard with a blocking diode, power-down pull-ups |
| mirror | PC and four outputs without cascodes, PO = PC/2, every drain near vc, a power-down pull-down on each output |
| bias_tap | diode of 1/12 of the RF cell, R1 of 20 rppd strips (510 kOhm), 2.71 pF cap_cmim to vss, R2 20 kOhm to the RF gate |
| paddock_bias | top level |

## Results

| Row | Limit | Worst | Where | Least | Greatest | Status | Figure |
|---|---|---|---|---|---|---|---|
| gm x Rref of each loaded RF cell at typical, untrimmed (transistors) | 0.985 to 1.015 | 0.99914 | tt | 0.99914 | 0.99914 | met | schematic, replica and OTA extracted |
| gm x Rref of each loaded RF cell at every corner, +/-6 % of typical (extracted core) | 0.94 to 1.06 | 0.97098 | ff_hot | 0.97098 | 1.0239 | met | schematic, replica and OTA extracted |
| gm x Rref within +/-4 % over all corners (stretch) | 0.96 to 1.04 | 0.97098 | ff_hot | 0.97098 | 1.0239 | met (stretch) | schematic, replica and OTA extracted |
| gm x Rref of output 0, mean +/- 3 sigma of 30 fixed-seed mismatch samples at typical (transistors) | 0.85 to 1.15 | 1.2333 | tt, 3sigma of 30 samples | 0.78985 | 1.2333 | missed, pending | schematic, replica and OTA extracted |
| output current change over 1.08 to 1.32 V, worst output (extracted core) | at most 2 % | 1.6554 % | ff_hot | 1.0695 | 1.6554 | met | schematic, replica and OTA extracted |
| supply rejection (dV/V)/(dI/I) to the RF cell drain current at 1 MHz (extracted core) | at least 26 dB | 36.806 dB | ff_hot | 36.806 | 42.967 | met | schematic, replica and OTA extracted |
| supply current excluding outputs at typical, 1.2 V, 27 C (transistors) | at most 1.2 mA | 0.70997 mA | tt | 0.70997 | 0.70997 | met | schematic, replica and OTA extracted |
| time from the start of a 10 us supply ramp until the drain current of each loaded RF cell stays within 5 % of its final value, slowest output (transistors) | at most 20 us | 18.149 us | ss_hot | 10.529 | 18.149 | met | schematic, replica and OTA extracted |
| least output current at the end of the start-up run: no zero-current state (transistors) | at least 50 uA | 76.983 uA | ss_cold | 76.983 | 106.37 | met | schematic, replica and OTA extracted |
| servo loop phase margin by loop break (transistors) | at least 55 deg | 61.671 deg | ff_cold | 61.671 | 75.133 | met | schematic, replica and OTA extracted |
| Verilog-A model against transistors on the RF cell gm, worst point over supply and temperature at each corner | at most 3 % | 0.5998 % | ss_cold | 0.4439 | 0.5998 | met | model |
| sign of the low-frequency loop gain by loop break, +1 for negative feedback | at least 0.5 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| phase margin of bmcore's stop loop, broken at the gates of xps and xpr by double injection | at least 55 deg | 61.464 deg | ff_cold | 61.464 | 70.236 | met | schematic, replica and OTA extracted |
| sign of the stop loop's low-frequency gain by the same break, +1 for negative feedback | at least 0.5 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| greatest RF drain current below the supply range against its value at 1.08 V, RF drains on vdd, worst of a DC sweep of vdd up from 0, one down from 1.32 V and a 100 us ramp to 0.5 V and back | at most 1.1 | 1.0184 | ss_cold | 1.0021 | 1.0184 | met | schematic, replica and OTA extracted |
| final output current after release from a gate line at vss, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release from a gate line at vdd, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release from vc near Vt, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release of the core from its zero state, supply settled, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with vcas 10 us late, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with vcas 10 us early, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| supply current excluding the outputs with en low, 25 us into a sleep | at most 1 uA | 0.035287 uA | tt | 0.035287 | 0.035287 | met | schematic, replica and OTA extracted |
| supply current excluding the outputs with en low, 25 us into a sleep | at most 10 uA | 4.534 uA | ff_hot | 0.00022213 | 4.534 | met | schematic, replica and OTA extracted |
| drain current of each RF cell with en low, 25 us into a sleep | at most 1 uA | 0.29555 uA | ff_hot | 5.7012e-05 | 0.29555 | met | schematic, replica and OTA extracted |
| time from en falling until each RF cell's drain current stays below 1 % of its value before the fall | at most 2 us | 1.2561 us | ff_hot | 0.65669 | 1.2561 | met | schematic, replica and OTA extracted |
| time from en rising after 30 us low, supply settled, until each RF cell's drain current stays within 5 % of its final value | at most 20 us | 9.1983 us | ss_hot | 5.7681 | 9.1983 | met | schematic, replica and OTA extracted |
| least output current at the end of the wake run: no zero-current state after a sleep | at least 50 uA | 76.983 uA | ss_cold | 76.983 | 106.37 | met | schematic, replica and OTA extracted |
| final output current after en is pulsed low for 2 us where the servo leaves its zero state in the supply ramp, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with en low through the 10 us supply ramp and raised at 15 us, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with en raised 2 us into the 10 us supply ramp, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| supply rejection (dV/V)/(dI/I) to the RF cell drain current at 1 MHz with the RF drains on the rippled vdd and vcas quiet (aim) | at least 26 dB | 24.577 dB | ff_hot | 24.577 | 28.021 | missed (stretch) | schematic, replica and OTA extracted |
| rejection (dV/V)/(dI/I) of ripple on vcas alone to the RF cell drain current at 1 MHz, vdd and RF drains quiet (aim) | at least 26 dB | 2.8717 dB | ss_cold | 2.8717 | 4.4629 | missed (stretch) | schematic, replica and OTA extracted |
| supply rejection at 1 MHz with vcas taken from vdd by a divider, RF drains quiet (aim) | at least 26 dB | 2.7895 dB | ss_cold | 2.7895 | 4.3144 | missed (stretch) | schematic, replica and OTA extracted |
| Vds of the replica pair (M1 and M2) against the RF cell's under its cascode, the larger difference: the replica must sit at the RF cell's Vds | at most 25 mV | 22.972 mV | ss_hot | 2.6749 | 22.972 | met | schematic, replica and OTA extracted |
| change of bmcore's stop current against sbot's over 1.08 to 1.32 V, read across the gate string's two equal outer units | at most 0.2 % | 0.038157 % | ss_hot | 0.0023209 | 0.038157 | met | schematic, replica and OTA extracted |
| RF cell drain current per source volt at 2.4 GHz through 50 Ohm, against its gm at 100 kHz: the bias feed must not load the RF gate | at least 0.8 | 0.97071 | ff_hot | 0.97071 | 0.97706 | met | schematic, replica and OTA extracted |
| RF gate against its bias_tap input at the operating point, each output: leakage across R1 must not move the RF cell's bias | at most 1 mV | 0.029091 mV | ff_hot | 0.015911 | 0.029091 | met | schematic, replica and OTA extracted |
| gm x Rref at trim code 000, about -12 % (the low end of the trim) | at most 0.9 | 0.86989 | tt | 0.86989 | 0.86989 | met | schematic, replica and OTA extracted |
| gm x Rref at trim code 111, about +16 % (the high end of the trim) | at least 1.12 | 1.1723 | tt | 1.1723 | 1.1723 | met | schematic, replica and OTA extracted |
| gm x Rref step from code 101 to 110, at least half the typical step of about 3.5 % | at least 0.02 | 0.040604 | ss_hot | 0.040604 | 0.040604 | met | schematic, replica and OTA extracted |
| gm x Rref step from code 110 to 111, at least half the typical step of about 3.5 % | at least 0.02 | 0.038851 | ss_hot | 0.038851 | 0.038851 | met | schematic, replica and OTA extracted |
| output current change over 1.08 to 1.32 V at trim codes 110 and 111, worst output and worst code | at most 2 % | 1.8213 % | ff_hot | 1.2017 | 1.8213 | met | schematic, replica and OTA extracted |
| fT of the RF cell at output 0 biased by the generator, taken from \|H21\| of the RF cell with its cascode, into the cascode's drain (-20 dB/decade line extrapolated to unity) | at least 10 GHz | 15.842 GHz | tt | 15.842 | 15.842 | met | schematic, replica and OTA extracted |
| fT of the RF cell at output 0 biased by the generator, at every corner, taken from \|H21\| of the RF cell with its cascode, into the cascode's drain (-20 dB/decade line extrapolated to unity) | at least 10 GHz | 14.74 GHz | ss_hot | 14.74 | 17.024 | met | schematic, replica and OTA extracted |
| gm x Rref of every output from the Verilog-A model at typical, 1.2 V, 27 C, untrimmed | 0.985 to 1.015 | 1.0027 | tt | 1.0027 | 1.0027 | met | model |
| Verilog-A model against transistors on the RF cell gm at trim codes 000, 011 and 111, worst point over supply and temperature at each corner | at most 3 % | 1.91 % | ss_cold | 0.6833 | 1.91 | met | model |
| Verilog-A model against transistors on the RF cell gm at points no fit used (0 and 85 C, 1.14 and 1.26 V, trim codes 001 and 110), worst point at each corner | at most 3 % | 2.209 % | ss_cold | 0.5628 | 2.209 | met | model |
| Verilog-A model against transistors on the output current at trim codes 000, 011 and 111, worst point over supply and temperature at each corner (aim) | at most 3 % | 0.9449 % | ff_cold | 0.5291 | 0.9449 | met (stretch) | model |
| gm x Rref of each loaded RF cell at every corner, +/-6 % of typical, with the drawn replica extracted | 0.94 to 1.06 | 0.971 | ff_hot | 0.971 | 1.0239 | met | extracted (replica alone) |
| servo loop phase margin by loop break, with the drawn OTA extracted | at least 55 deg | 61.693 deg | ff_cold | 61.693 | 75.156 | met | extracted (OTA alone) |

The table is taken from the datasheet (`doc/datasheet.md`, `python3 flow/datasheet.py --readme-table`), whose records come from the clean-clone `.ci/run` of 2026-12-25 at commit 9b8beeb, run with an empty HOME. That run calls `signoff run` on `signoff/ota.toml`, `signoff/replica.toml` and `signoff/paddock.toml`. The generator's rows run with the replica and the OTA drawn and extracted by Magic, and with bmcore, the mirror and the bias taps as schematics (junction areas, and estimated wire loads in bmcore and the mirror), which signoff's own table calls "met on the schematic" because not every block is extracted. The model rows compare the fitted Verilog-A model with those same netlists. The last two rows run on one drawn block alone. Rows marked stretch gate nothing. The verdicts are SIGNOFF PASS for the replica and the OTA and SIGNOFF OPEN for the generator. Its one failing row, mismatch, ends as an error because signoff reads the lock's out_of_reach records as file names, and it stands in `signoff/pending` with every other open item (the nominal 18 mS, the OTA's block bench, the headroom findings, bmcore's area estimate, the unmet stretch rows, the CI time against its 30-minute aim, the undrawn blocks, the placement check, the power-down fault that only the wake rows would catch and the later constant-fT output). The six planted faults are caught. That run took 45 minutes on 8 cores, most of it in the low-supply bench and its fault on the extracted netlists.

The datasheet describes the operation, the trimmed range and the behaviour below the supply range, and gives every row at every corner with its margin, both power modes at each corner, fT of the RF cell with its cascode at the five corners, the area, the model's agreement and trim range, and the comparison with a plain constant-gm reference.

## Using it

Two commands do all the set-up and the work on a fresh machine with the tools and the kit installed (ngspice 45, OpenVAF, Magic, KLayout, xschem, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, compiles the model, draws the layouts and runs the sign-off of every configuration |
| `make test` | the same set-up, the unit tests (pytest), the model, the layouts and our rule measurement, then the whole sign-off; this is what CI runs |

`signoff` is a tool the project needs and does not contain. It runs the benches of `signoff/paddock.toml` at every corner, with the fixed-seed mismatch run and the planted faults, and judges them against the limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which `make test` prints first.

The Python packages are numpy, scipy, pytest, scikit-rf, matplotlib and klayout (`requirements.txt`). The datasheet (`doc/datasheet.md`) describes the operation, the power-down mode, the curves, the layout, the area and the design files with the other make targets. The design review (`doc/design_review.rst`) keeps every review finding with its fix and row, and the design failures (`doc/failures.md`) what failed while designing.
