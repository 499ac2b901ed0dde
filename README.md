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
```

| Block | Contents |
|---|---|
| bmcore | beta multiplier on rppd with one Vgs per branch and its start-up branch, PMOS bank for IB and k*IB with k = 30 (0.88 + 0.04 code) |
| replica | M1 and M2 (4 single fingers each) with cascodes on vcas, MC (diode), loads RL, the gate string with taps at the fraction f = 0.91 |
| ota | two-stage Miller OTA referenced to vdd, servo start-up, PC current ceiling, D1 guard |
| mirror | PC and four cascoded outputs, PO = PC/2 |
| bias_tap | diode of 1/12 of the RF cell, R1 50 kOhm, 32 pF cap_cmim to vss, R2 20 kOhm to the RF gate |
| paddock_bias | top level |

## Results

RESULTS_TABLE

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vcas | input | cascode gate bias of the RF cells, 1.0 V, gates only |
| trim0, trim1, trim2 | input | static CMOS levels, default 011 |
| iout0..iout3 | output | sourced currents, about 122 uA at typical, each into a bias_tap |

## Operation

The servo compares the drains of the two replica stacks. Both cascodes carry I1 at balance, because k*IB enters between M2 and its cascode, so the replicas share one Vds and the OTA balances when I2 - I1 = k*IB. The OTA's output is the gate line of the mirror, PC feeds MC, and MC's gate is the centre vc of the gate string. Every bias_tap diode runs at MC's current density, so each RF gate sits at vc through the tap's filter. Rref is the whole string over 6k and is measured on a second instance of the string, so gm x Rref = (1 + eps)/f, where eps (about -9 % at typical) is the chord error of the replica and its difference from the cascoded RF cell. f was set once from the typical run.

The cascoded RF cell peaks at 16 mS at typical, and 12 mS at ss_hot, so the 18 mS nominal of the specification cannot be reached with the cascode gate at 1.0 V. The string is sized for the cell's 1.5 mA region instead, which gives gm = 10.9 mS (Rref = 91.6 Ohm) at typical. Every row is a ratio to Rref and is unaffected.

The three guards in the OTA act only outside normal operation. A one-finger copy of M1 at its own gate holds the first stage's output high while the replica carries under a tenth of its current, which releases the servo from its zero state. A twelfth of PC compared with about 4.3 IB limits PC near 52 IB, below the state where the replicas saturate and the error reverses. A device on vcas pulls the first stage down while D1 is below vcas - Vt.

## Using it

Two commands do all the set-up and the work on a fresh machine with the tools and the kit installed (ngspice 45, the IHP SG13G2 kit under PDK_ROOT, and `signoff`):

| Command | What it does |
|---|---|
| `make` | installs the Python packages and runs the sign-off, `signoff run signoff/paddock.toml` |
| `make test` | the same set-up, the unit tests (pytest), then the whole sign-off; this is what CI runs |

`signoff` is a tool the project needs and does not contain. It runs the benches of `signoff/paddock.toml` at every corner, with the fixed-seed mismatch run and the planted faults, and judges them against the limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which `make test` prints first.

While designing, `make sim BENCH=gm CORNER=tt` runs one bench at one corner, `make blocks` runs the block benches in `benches/blocks/` at the five corners, and `make crossings` at the crossings. `make mismatch-groups` runs the mismatch of gm x Rref with one block's devices drawing at a time.

The Python packages are numpy, scipy, pytest, scikit-rf and matplotlib (`requirements.txt`).

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block |
| `benches/` | ngspice decks of the sign-off, named after their figure prefixes; `fixture.spice` loads every output with a bias_tap, an RF cell and its cascode |
| `benches/blocks/` | block benches, run with `flow/blocksim.tcl` |
| `measure/ft.py` | fT from a two-port Touchstone file by the -20 dB/decade line of H21 |
| `tests/` | pytest cases and their inputs (`tests/cases/`), planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
