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
| bmcore | beta multiplier on rppd with one Vgs per branch and its start-up branch, PMOS bank for IB and k*IB with k = 30 (0.88 + 0.04 code), a one-device stop output that a small loop holds to a copy of sbot, and the power-down inverter and hold devices |
| replica | M1 and M2 (4 single fingers each) with cascodes of 2 fingers on vcas, MC (diode), loads RL, the gate string with taps at the fraction f = 0.933 |
| ota | two-stage Miller OTA referenced to vdd, servo start-up, PC current ceiling, D1 guard, power-down pull-ups |
| mirror | PC and four outputs without cascodes, PO = PC/2, every drain near vc, a power-down pull-down on each output |
| bias_tap | diode of 1/12 of the RF cell, R1 of 20 rppd strips (510 kOhm), 2.71 pF cap_cmim to vss, R2 20 kOhm to the RF gate |
| paddock_bias | top level |

## Results

| Row | Limit | Worst | Where | Least | Greatest | Status | Figure |
|---|---|---|---|---|---|---|---|
| gm x Rref of each loaded RF cell at typical, untrimmed (transistors) | 0.985 to 1.015 | 0.99749 | tt | 0.99749 | 0.99749 | met | schematic, replica and OTA extracted |
| gm x Rref of each loaded RF cell at every corner, +/-6 % of typical (extracted core) | 0.94 to 1.06 | 0.98287 | ss_hot | 0.98287 | 1.0145 | met | schematic, replica and OTA extracted |
| gm x Rref within +/-4 % over all corners (stretch) | 0.96 to 1.04 | 0.98287 | ss_hot | 0.98287 | 1.0145 | met (stretch) | schematic, replica and OTA extracted |
| gm x Rref of output 0, mean +/- 3 sigma of 30 fixed-seed mismatch samples at typical (transistors) | 0.85 to 1.15 | 1.1806 | tt, 3sigma of 30 samples | 0.82831 | 1.1806 | missed, pending | schematic, replica and OTA extracted |
| output current change over 1.08 to 1.32 V, worst output (extracted core) | at most 2 % | 1.8741 % | ss_hot | 1.1809 | 1.8741 | met | schematic, replica and OTA extracted |
| supply rejection (dV/V)/(dI/I) to the RF cell drain current at 1 MHz (extracted core) | at least 26 dB | 36.414 dB | ss_hot | 36.414 | 38.667 | met | schematic, replica and OTA extracted |
| supply current excluding outputs at typical, 1.2 V, 27 C (transistors) | at most 1.2 mA | 0.86567 mA | tt | 0.86567 | 0.86567 | met | schematic, replica and OTA extracted |
| time from the start of a 10 us supply ramp until the drain current of each loaded RF cell stays within 5 % of its final value, slowest output (transistors) | at most 20 us | 16.861 us | ss_hot | 9.9933 | 16.861 | met | schematic, replica and OTA extracted |
| least output current at the end of the start-up run: no zero-current state (transistors) | at least 50 uA | 104.36 uA | ss_cold | 104.36 | 154.94 | met | schematic, replica and OTA extracted |
| servo loop phase margin by loop break (transistors) | at least 55 deg | 64.611 deg | ff_cold | 64.611 | 77.23 | met | schematic, replica and OTA extracted |
| Verilog-A model against transistors on the RF cell gm, worst point over supply and temperature at each corner | at most 3 % | 1.471 % | ss_cold | 0.6707 | 1.471 | met | model |
| sign of the low-frequency loop gain by loop break, +1 for negative feedback | at least 0.5 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release from a gate line at vss, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release from a gate line at vdd, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release from vc near Vt, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current after release of the core from its zero state, supply settled, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with vcas 10 us late, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with vcas 10 us early, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| supply current excluding the outputs with en low, 25 us into a sleep | at most 1 uA | 0.033765 uA | tt | 0.033765 | 0.033765 | met | schematic, replica and OTA extracted |
| supply current excluding the outputs with en low, 25 us into a sleep | at most 10 uA | 4.253 uA | ff_hot | 0.0021265 | 4.253 | met | schematic, replica and OTA extracted |
| drain current of each RF cell with en low, 25 us into a sleep | at most 1 uA | 0.29555 uA | ff_hot | 5.7553e-05 | 0.29555 | met | schematic, replica and OTA extracted |
| time from en falling until each RF cell's drain current stays below 1 % of its value before the fall | at most 2 us | 1.2623 us | ss_hot | 0.68062 | 1.2623 | met | schematic, replica and OTA extracted |
| time from en rising after 30 us low, supply settled, until each RF cell's drain current stays within 5 % of its final value | at most 20 us | 9.1879 us | ss_hot | 5.7615 | 9.1879 | met | schematic, replica and OTA extracted |
| least output current at the end of the wake run: no zero-current state after a sleep | at least 50 uA | 104.36 uA | ss_cold | 104.36 | 154.94 | met | schematic, replica and OTA extracted |
| final output current after en is pulsed low for 2 us where the servo leaves its zero state in the supply ramp, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with en low through the 10 us supply ramp and raised at 15 us, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| final output current with en raised 2 us into the 10 us supply ramp, against the normal ramp | 0.98 to 1.02 | 1 | tt | 1 | 1 | met | schematic, replica and OTA extracted |
| Vds of the replica pair (M1 and M2) against the RF cell's under its cascode, the larger difference: the replica must sit at the RF cell's Vds | at most 25 mV | 16.758 mV | ss_hot | 0.66063 | 16.758 | met | schematic, replica and OTA extracted |
| change of bmcore's stop current against sbot's over 1.08 to 1.32 V, read across the gate string's two equal outer units | at most 0.2 % | 0.022611 % | ss_cold | 0.0012973 | 0.022611 | met | schematic, replica and OTA extracted |
| RF cell drain current per source volt at 2.4 GHz through 50 Ohm, against its gm at 100 kHz: the bias feed must not load the RF gate | at least 0.8 | 0.97093 | ff_hot | 0.97093 | 0.97804 | met | schematic, replica and OTA extracted |
| RF gate against its bias_tap input at the operating point, each output: leakage across R1 must not move the RF cell's bias | at most 1 mV | 0.04023 mV | ff_hot | 0.018032 | 0.04023 | met | schematic, replica and OTA extracted |
| gm x Rref at trim code 000, about -12 % (the low end of the trim) | at most 0.9 | 0.87284 | tt | 0.87284 | 0.87284 | met | schematic, replica and OTA extracted |
| gm x Rref at trim code 111, about +16 % (the high end of the trim) | at least 1.12 | 1.1635 | tt | 1.1635 | 1.1635 | met | schematic, replica and OTA extracted |
| gm x Rref step from code 101 to 110, at least half the typical step of about 3.5 % | at least 0.02 | 0.036553 | ss_hot | 0.036553 | 0.036553 | met | schematic, replica and OTA extracted |
| gm x Rref step from code 110 to 111, at least half the typical step of about 3.5 % | at least 0.02 | 0.034456 | ss_hot | 0.034456 | 0.034456 | met | schematic, replica and OTA extracted |
| fT of the RF cell at output 0 biased by the generator (extracted from |H21| at -20 dB/decade) | at least 10 GHz | 18.785 GHz | tt | 18.785 | 18.785 | met | schematic, replica and OTA extracted |
| fT of the RF cell at output 0 biased by the generator, at every corner (extracted from |H21| at -20 dB/decade) | at least 10 GHz | 17.452 GHz | ss_cold | 17.452 | 20.264 | met | schematic, replica and OTA extracted |
| gm x Rref of every output from the Verilog-A model at typical, 1.2 V, 27 C, untrimmed | 0.985 to 1.015 | 1.0021 | tt | 1.0021 | 1.0021 | met | model |
| Verilog-A model against transistors on the RF cell gm at trim codes 000, 011 and 111, worst point over supply and temperature at each corner | at most 3 % | 2.347 % | ss_cold | 1.525 | 2.347 | met | model |
| Verilog-A model against transistors on the output current at trim codes 000, 011 and 111, worst point over supply and temperature at each corner (aim) | at most 3 % | 4.606 % | ss_cold | 2.931 | 4.606 | missed (stretch) | model |
| gm x Rref of each loaded RF cell at every corner, +/-6 % of typical, with the drawn replica extracted | 0.94 to 1.06 | 0.98288 | ss_hot | 0.98288 | 1.0145 | met | extracted (replica alone) |
| servo loop phase margin by loop break, with the drawn OTA extracted | at least 55 deg | 64.613 deg | ff_cold | 64.613 | 77.246 | met | extracted (OTA alone) |

The table is taken from the datasheet (`doc/datasheet.md`, `python3 flow/datasheet.py --readme-table`), whose records come from the clean-clone `.ci/run` of 2026-12-25 at commit 688d171, run with an empty HOME. That run calls `signoff run` on `signoff/replica.toml`, `signoff/ota.toml` and `signoff/paddock.toml`. The generator's rows run with the replica and the OTA drawn and extracted by Magic, and with bmcore, the mirror and the bias taps as schematics (junction areas, and estimated wire loads in bmcore and the mirror), which signoff's own table calls "met on the schematic" because not every block is extracted. The model rows compare the fitted Verilog-A model with those same netlists. The last two rows run on one drawn block alone. The verdicts are SIGNOFF PASS for the replica and the OTA and SIGNOFF OPEN for the generator. Its one failing row, mismatch, ends as an error because signoff reads the lock's out_of_reach records as file names, and it stands in `signoff/pending` with every other open item (the nominal 18 mS, a crossing, the OTA's block bench, the headroom findings, the power-down fault that only the wake rows would catch, the undrawn blocks, the placement check and the later constant-fT output). The five planted faults are caught. That run took 12 minutes 57 seconds on 8 cores.

The datasheet gives every row at every corner with its margin, both power modes at each corner, fT at the five corners, the area, the model's agreement and trim range, and the comparison with a plain constant-gm reference.

## Plots

The trim plot is from the model (`make model-trim` and `make datasheet`). The others are made by `make plots` (`flow/plots.py`, the plot decks in `benches/blocks/`, schematic), whose run is named in `doc/records/plots.csv`: start-up at the five corners, gm x Rref and iout0 against temperature at tt (1.20 V), ss (1.08 V, wcs passives) and ff (1.32 V, bcs passives) with the five sign-off corners marked, and iout0 against supply at each corner's process and temperature. During the supply ramp the output current overshoots its final value by 25 to 85 % for about 1 us at ss_cold, ss_hot and ff_cold, because the PC ceiling of the wide mirror now sits 69 to 82 IB high and catches the current only after the servo's start-up guard lets go. The tap's filter smooths it on the way to the RF cells, which settle within the start-up row, but the overshoot is a known difference from the cascoded mirror, whose ceiling held it below the final current.

![Start-up from a 10 us supply ramp](doc/img/startup.png)

![gm x Rref and output current against temperature](doc/img/temperature.png)

![Output current against supply](doc/img/supply.png)

![gm x Rref against trim code](doc/img/trim.png)

## Layout

The replica and the OTA are drawn in Magic from the kit's device generators by one short Tcl script each (`layout/replica.tcl`, `layout/ota.tcl`), and the generator's rows run on their extracted netlists. bmcore, the mirror and the bias taps stay schematic. Each drawn block has its own sign-off configuration, which checks DRC and LVS and runs its own row on the extracted block. Figures are from `signoff run signoff/replica.toml` and `signoff run signoff/ota.toml` of 2026-12-25, extracted.

| Block | Area | Row on the extracted block | Matching |
|---|---|---|---|
| replica | 920 um2 | gm x Rref 0.985 to 1.017 over the five corners | pair as 8 single fingers in ABBAABBA order with a dummy at each end, the cascodes above its centre as 4 single fingers in ABBA order with a dummy at each end, MC in a third row with dummies, all inside a substrate ring; RL as two adjacent rppd; the gate string as straight parallel rppd strips with the taps in the middle |
| ota | 7261 um2 | phase margin 64.8 to 77.3 deg | input pair interleaved in one row with dummies, PMOS loads side by side, the output PMOS as its own row, the Miller cap as six 14 x 22 um cap_cmim units with the nulling rppd beside it |

`make rules` measures the largest distance from N+ diffusion outside an nwell to a substrate tie (LU.b, 20 um at most) and the least space beside wide metal on every metal layer, on both blocks. The worst LU.b distance is 6.8 um on the replica and 7.3 um on the OTA, and every wide-metal space that is drawn keeps its rule (`make rules`, 2026-12-25).

![Replica layout](doc/img/replica_layout.png)

![OTA layout](doc/img/ota_layout.png)

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vcas | input | cascode gate bias of the RF cells, 1.0 V, gates only |
| trim0, trim1, trim2 | input | static CMOS levels, default 011 |
| en | input | enable, active high, static CMOS level; low turns the generator and its RF cells off |
| iout0..iout3 | output | sourced currents, 121.7 uA at typical (clean-clone CI run at 688d171, 2026-12-25, replica and OTA extracted), each into a bias_tap |

## Operation

The servo compares the drains of the two replica stacks. Both cascodes carry I1 at balance, because k*IB enters between M2 and its cascode, so the replicas share one Vds and the OTA balances when I2 - I1 = k*IB. With 2 fingers each, the cascodes carry I1 near the RF cascode's current a finger, which holds the pair within 16 mV of the RF cell's Vds at every corner (row vds_match_mv). The OTA's output is the gate line of the mirror, PC feeds MC, and MC's gate is the centre vc of the gate string. Every bias_tap diode runs at MC's current density, so each RF gate sits at vc through the tap's filter. Rref is the whole string over 6k and is measured on a second instance of the string, so gm x Rref = (1 + eps)/f, where eps (about -7 % at typical, from gm x Rref = 0.99964 and f = 0.933 in `signoff sim signoff/paddock.toml gm` of 2026-12-25, replica and OTA extracted) is the chord error of the replica and its difference from the cascoded RF cell. f was set from the typical run by moving length between the outer and inner string units at the same total, so Rref stays.

The specification lists a cascoded mirror, but the mirror has no cascodes. vdd less one tap Vgs leaves only 0.42 V at ss_hot and 1.08 V, too little for two PMOS, and the cascoded mirror sat 20 mV into triode there (Design review, Review of the drawn core, H3). Each PC and output unit is instead one wide device at 0.5 um (24 fingers of 10 um an output), and its drain sits near vc, because PC feeds MC and every output feeds a tap diode at MC's density. The ratio then holds without a cascode, and every mirror device keeps at least 0.18 V of Vds - Vdsat at the slow corners and crossings (`tclsh flow/headroom.tcl`, 2026-12-25, schematic).

The cascoded RF cell peaks at 16.1 mS at typical and 12.0 mS at ss_hot (block deck `rfcell_peak`, a DC sweep of the cell's gate at the five corners, 2026-12-24, schematic), so the 18 mS nominal of the specification cannot be reached with the cascode gate at 1.0 V. The cell runs at 1.25 mA instead, which gives gm = 10.92 mS (Rref = 91.3 Ohm) at typical in the clean-clone CI run at 6708b07 (2026-12-25, replica and OTA extracted). At 1.5 mA the +12 % trim code at ss_hot would ask more than the cell's peak there. Every row is a ratio to Rref and is unaffected.

bmcore's stop output drives the top of the gate string with one wide PMOS in weak inversion, because the string top leaves it only about 0.25 V at ss with bcs passives, 125 C and 1.08 V. A twin of it feeds a copy of sbot, and a small amplifier holds the twin's drain at the stop voltage, so the stop current follows sbot's whatever the supply (row stop_ratio_supply, at most 0.03 % over 1.08 to 1.32 V). The amplifier sees stop through a low-pass, so the stop current does not answer the string top's own movement inside the servo's bandwidth.

The three guards in the OTA act only outside normal operation. A one-finger copy of M1 at its own gate holds the first stage's output high while the replica carries under a tenth of its current, which releases the servo from its zero state. A twelfth of PC against a fixed bias limits PC at 69 to 82 IB (block deck `pc_ceiling`, 2026-12-25, schematic), below the state where the replicas saturate and the error reverses. A device on vcas pulls the first stage down while D1 is below vcas - Vt.

`make headroom` prints Vds - Vdsat of every transistor of the loaded generator at the five corners and six crossings into `doc/records/headroom.csv`. Every servo-path device keeps at least 50 mV but those listed in `signoff/pending` under headroom: M2 of the replica at the ss/bcs crossing, sbot's mirror finger and its copy at ff_hot, and the OTA's bias reference, its cascode and its sink.

## Power-down

With en low the core, the OTA and the mirror draw no current, and each output, which is the input of a bias tap, is pulled to vss, so the RF gates follow through R1 and R2 and the RF cells are off. The pull-downs sit on the tap inputs because their leakage with en high then flows into the tap diodes and not across R1 (Design review, Review of the third revision). bmcore makes pd = not en with one inverter and holds its diode lines, the start-up node, the stop output and with it the gate string at their off rails, and the OTA holds the gate line and its own PMOS gates at vdd. `make headroom` runs the same generator with en low and finds no node more than 100 mV from a rail that reaches a gate or a capacitor (`doc/records/sleep_nets.csv`). When en rises, the core's own start-up kick restarts it as after a supply ramp.

The rows pd_iq, pd_rf, sleep_time, wake_time and wake_alive come from one bench that sleeps 30 us after the ramp and wakes again, and wake_pulse, wake_ramp_late and wake_ramp_early compare the final current after en moves during the start-up with the normal ramp. The datasheet gives both modes at each corner. The Verilog-A model has the en input, with its outputs at zero when en is low, and does not model the wake and sleep times.

![Sleep and wake at tt and ss_hot](doc/img/wake.png)

## Using it

Two commands do all the set-up and the work on a fresh machine with the tools and the kit installed (ngspice 45, OpenVAF, Magic, KLayout, xschem, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, compiles the model, draws the layouts and runs the sign-off of every configuration |
| `make test` | the same set-up, the unit tests (pytest), the model, the layouts and our rule measurement, then the whole sign-off; this is what CI runs |

`signoff` is a tool the project needs and does not contain. It runs the benches of `signoff/paddock.toml` at every corner, with the fixed-seed mismatch run and the planted faults, and judges them against the limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which `make test` prints first.

While designing, `make sim BENCH=gm CORNER=tt` runs one bench at one corner, `make blocks` runs the block benches in `benches/blocks/` at the five corners, `make crossings` at the crossings, and `make headroom` prints every transistor's margin to triode. `make mismatch-study` runs 300 samples of gm x Rref for each design variant, with the breakdown by device group (outside CI, on the schematic).

`make model` compiles the Verilog-A model (`model/paddock_bias.va`) with OpenVAF into `build/model/`. The model bench of the sign-off fits it at each corner and holds it to the transistors. `make model-trim` runs that bench at the five corners and then the fitted model over every trim code, -40 to 125 C and 1.08 to 1.32 V, into `doc/records/model_trim.csv` (outside CI). `make compare` runs the plain constant-gm reference beside the servo. `make tap-area` sums the kit's Magic generator footprints for one bias_tap's netlist (3273 um2 today) into the bias_tap row of `doc/records/areas.csv`, which stands for the tap until it is drawn. `make records RUN=clone` copies a finished sign-off run's figures into `doc/records/`, and `make datasheet` writes `doc/datasheet.md` from them.

`make xschem` netlists the xschem testbench of the top level (`xschem/paddock_bias_tb.sch`, which places the symbol `xschem/paddock_bias.sym` with one loaded output) in batch into `build/xschem/`, and a unit test checks that the netlist calls `paddock_bias` with its ports in the subcircuit's order. `.ci/run` installs xschem from Debian's packages where it is missing.

`make layout` draws the replica and the OTA into `build/layout/` with Magic, `make rules` measures two kit rules on them with our own KLayout script, and `make layout-plots` redraws their images in `doc/img/`.

The Python packages are numpy, scipy, pytest, scikit-rf, matplotlib and klayout (`requirements.txt`). Magic and KLayout come with the EDA tools.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks of the sign-off, named after their figure prefixes; `fixture.spice` loads every output with a bias_tap, an RF cell and its cascode, and `transient.spice` holds the sources and measurements that the start-up, release, wake and sleep decks share |
| `benches/blocks/` | block benches, run with `flow/blocksim.tcl` |
| `benches/model.py`, `benches/model/` | the model bench: block runs through the sign-off's netlists, the fit, the compiled model and the whole generator at the same points |
| `measure/ft.py` | fT from a two-port Touchstone file by the -20 dB/decade line of H21 |
| `measure/model_fit.py` | the model's equations in numpy and the fits of its parameters to block runs |
| `model/` | the Verilog-A model for OpenVAF |
| `measure/rules.py` | our own measurement of LU.b and of the space beside wide metal on a drawn block's GDS |
| `layout/` | one Magic Tcl script a drawn block, placing the kit's device generators |
| `xschem/` | the top level's symbol and a small testbench schematic |
| `measure/netlist_ports.py` | the check of a netlist's call of a subcircuit against its port list |
| `flow/` | make targets' scripts: block benches, mismatch runs, the rppd extraction marker, layout images, plots, records, the model's trim sweep and the datasheet |
| `tests/` | pytest cases and their inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations (`paddock.toml` for the generator, `replica.toml` and `ota.toml` for the drawn blocks), the locked limits and the pending list |
| `doc/` | datasheet (generated), its records (`doc/records/`), design review and design failures |
