# Design failures

A notebook of what failed while designing, with the cause and the fix. Figures are schematic unless marked, from block decks (`flow/blocksim.tcl`) or single-bench `signoff sim signoff/paddock.toml BENCH` runs, all of 2026-12-24 and 2026-12-25.

## gm of 18 mS is out of reach

The cascoded RF cell peaks at 16.1 mS at tt and 12.0 mS at ss_hot (14.5 ss_cold, 19.4 ff_cold, 15.7 ff_hot), because the cascode pushes the lower device into triode as the current rises (block deck `rfcell_peak`). The servo holds gm = 1/Rref for whatever Rref the string defines, so Rref is sized for the cell's linear region and the 18 mS stays a stated deviation. The cell ran at 1.25 mA (10.9 mS at tt) until the trimmed range was bounded (see Trimmed range).

## bmcore

- sbot was 2 to 5 % high, which moved the bank ratio up to 1.2 %. A self-biased NMOS cascode on a 0.26 V weak-inversion diode could not keep both devices saturated when hot. Fixed with a plain diode and a one-finger bias branch that sets the cascode line nc.
- The bank ratio was 0.4 % off, because the PMOS mirrors sat on their knee (0.14 V of Vsd). Fixed with a higher cascode-line resistor and 8u/2u fingers.
- IB rose 0.6 to 1.7 % over the supply through DIBL on the 4x core device, whose plain cascode gains only 25 to 40. Fixed with a regulated cascode (one NMOS senses the cascode's source and drives its gate), now 0.09 to 0.25 %.
- The core stuck partly on at ff_cold, because the start-up pull-up beat a one-finger sense device and the kick fed 417 nA into the gate line. Fixed with a 5-finger sense device and a 0.3u/20u pull-up. The kick device then leaked 36 nA at ff_hot as a 1u/1u device, so it is now 0.3u/4u (7.8 nA).
- A 5 fF wire load on the regulated node stopped the release from the zero state with 'timestep too small' at tt. Removed.
- The release from a gate line at vdd stopped with 'timestep too small' at ff_hot, because inj's fall drags the cascode line pc to 0.1 V for 0.2 us. A 0.6 pF cap_cmim from pc to vdd softens the step.
- With the regulation's sense device at an eighth of the diode's density, nd rose to 0.55 V at the ss/bcs crossing, the regulated cascode went 155 mV into triode and IB rose 10 to 14 % (`tclsh flow/headroom.tcl ss_res_bcs ff_hot_lv`). At 2.5 times the density nd sits 60 to 90 mV above ng, and Rset went from 43.5 to 44.8 um for the 3 to 5 % that remains.
- The cascoded stop output sat 77 mV into triode at ss_hot and 152 mV at the ss/bcs crossing, where the string top leaves it 0.25 V (`make headroom`). It is now one wide weak-inversion PMOS whose twin feeds a copy of sbot, with an amplifier that holds the twin's drain at the stop voltage.
- The first cascode-line stack took its sink from ng, and at ss_cold the operating point settled with pc high, every cascode off and ng at zero. The sink's gate is now on the nc branch, which conducts with pg.
- A Miller capacitor from the stop gate line to the twin's drain took psrr to 20.8 dB at tt (against 36.2 to 40.0 dB), because the gate line must ride the supply and the capacitor fed its ripple into the loop. The pair now drives a diode that both PMOS copy, and the dominant pole is a capacitor from the twin's drain to vss (psrr 41.2 to 46.6 dB, replica and OTA extracted).
- With the amplifier sensing stop directly, the stop current answered the string top's movement and the servo's margin fell to 34 deg at tt (loop bench, extracted). A 400 kOhm, 2.7 pF low-pass between stop and the pair brings it to 77.2 deg.
- The cascode-line stack needs nearly 1 V at ss_cold, so with the new stop output the core came up late in the ramp and t95 rose to 19.4 us at ss_cold and 19.6 us at ss_hot (startup bench, extracted). A second kick holds pc low while su is high (16.8 and 18.5 us).
- sbot's mirror finger and the stop loop's copy keep only 29 to 38 mV of Vds - Vdsat at ff_hot, because they sit at the NMOS diode's own Vds to copy it without DIBL error and the diode's Vgs is only 26 mV above its Vdsat there. Moving them up takes the margin from their cascodes. Not changed, and listed under headroom.

## fT extractor

- scikit-rf read a Touchstone file whose frequency falls as one frequency without an error. The extractor now refuses a frequency that does not rise and checks the row count.
- A short row followed by a long one was accepted, since scikit-rf reads a flat list. Every row is now checked for nine finite numbers.
- PSP's cgg is intrinsic only (20.8 fF against 62.8 fF with the overlaps), so gm/(2 pi cgg) read about 100 GHz. The bench's cross-check sums all three.

## ota

- A plain NMOS pair went into triode with its inputs 30 mV below vdd (gain 44 to 57 dB, offset 8 mV). Fixed with a self-cascode pair whose upper device is at 0.13 um.
- The DC gain was 55 dB, because the NMOS at 1 um has an Early voltage near 2 V. Fixed with a cascoded sink.
- The systematic offset was 1.5 to 2.8 mV. Fixed with a cascode inside the reference diode's loop and density matching of the output PMOS.
- The random offset was 7.4 mV (sigma) with a 2u/0.13u upper pair device. Now 16u in 8 fingers, 3.8 mV.
- A pwl value overrides a source's dc value in a transient, so a bench started at the wrong point. The DC level is now the pwl's first value.
- The PC ceiling clamps the output's low swing, so the block bench's falling step runs past it at every corner. The bench holds its output at vdd - 0.32 V, near the generator's gate line, and its in-range step ends at vdd - 0.37 V (0.17 to 0.32 V/us). The full step stays listed under ota_block_bench.
- The mirror's wide PC needed a new ceiling sense, now 4 of its fingers (a twelfth of PC). The ceiling moved -11 to +7.5 % and stays at least 2.4 times PC's current (`benches/blocks/pc_ceiling.sp`). The OTA grew from 6164 to 6652 um2.
- The servo's margin fell to 54.9 deg at ff_cold after the mirror lost its cascodes (`signoff run`, extracted), because the wide PC raised the crossover to 5.8 MHz near the OTA's output pole. The Miller cap went from 1.94 to 2.77 pF (six 14 x 22 um units), and the OTA from 6652 to 7261 um2. The margin is now 64.8 deg at ff_cold and 70.7 to 77.3 deg elsewhere (loop bench, extracted).
- The ceiling deck printed a ceiling of 294,000 IB, because it left the string's centre floating and the stop loop collapsed. It reads IB at the OTA's bias input and ties the centre through 1 GOhm (69 to 82 IB).

## mirror

- The cascoded mirror left its cascodes 20 mV into triode at ss_hot, because vdd less one tap Vgs leaves 0.42 V for two PMOS (`tclsh flow/headroom.tcl ss_hot`). PC and the outputs are now single wide devices whose drains sit at vc and at each tap diode at MC's density, so the ratio holds without a cascode (at least 0.184 V of margin at the slow corners and crossings).
- 240u/1u units cut the servo's margin from 81.6 to 56.8 deg at ff_cold, because the wider PC's gate load lowers the OTA's output pole. At l = 0.5 um the margin is 62.7 deg, so the units stay there.
- Fingers of 20 um needed 34 mV more Vsg than fingers of 10 um at the same current. Fingers stay at 10 um.
- The gate-line hint of vdd - 0.52 V sent the loop bench and the op at ss_cold to ngspice's transient fallback once the gate line sat 0.31 to 0.49 V below vdd. The hint is now vdd - 0.44 V.

## bias_tap

- 32 pF of cap_cmim behind 50 kOhm gave a 1.6 us pole and t95 of 19.03 us at ss_hot. R1 is now 20 straight rppd strips of 0.5 x 50 um and the cap two 30 x 30 um units (R1 C 1.38 us at typical). rhigh was not used, because its R C spreads three times over the corners. A sweep of the strip length traded psrr at ss_hot (32.7 to 35.5 dB) against t95 (16.2 to 18.5 us), and the 50 um strips with 2.71 pF give 33.9 dB and 17.2 us (extracted).
- With the smaller cap the gm bench read gm x Rref 1.2 % low, because the gate's charging current through R2 and R1 takes 1.2 % of the 100 kHz source's swing. The gm, trim and model benches now take gm against the RF gate's own AC voltage.
- The noise deck took R1's noise as a difference of two node noises, which the diode's flicker noise spoiled (0.88 to 0.99 of 4kT R1). It now sums R1's strips from ngspice's noise summary (1.0001 to 1.0005).

## replica

- Cascodes of 4 fingers ran at under half the RF cascode's density, so the pair sat 37 to 72 mV above the RF cell's Vds (gm bench, extracted). Fixed with 2-finger cascodes (0.4 to 15.6 mV).
- gm x Rref at typical then rose to 1.028. Length moved from the outer string units to the inner ones at the same total (inner 11.57 um, outer 4.14 um), which keeps Rref and makes dV 2.7 % larger (0.99964, extracted).
- The supply row then missed at ss_hot (2.13 %), since the pair sits nearer its knee and the cascodes' DIBL still passes about 65 mV/V of the loads' rise. With the loads on a fixed rail it was 0.49 % in a scratch run. It came back to 1.87 % with the stop loop's repair.
- At the ss/bcs crossing M2 is 26 to 40 mV into triode, because the RF cell itself keeps only 22 to 28 mV there and M2 runs at twice its density. Listed under headroom.

## Servo states

- With no guards the whole generator settled at zero current at ss_cold and ff_cold and at 1.2 mA an output at ff_hot. Fixed with the three guards in the OTA.
- The first start-up guard, a 5 uA sink on the gate line, lost to the OTA's output stage at ff_hot. The guard now pulls the first stage's output up, so the OTA's own sink takes the gate line down.
- One mismatch sample gave gm x Rref = 1.39, because the AC run's own operating point hit a singular matrix in the rppd string and the transient fallback settled elsewhere. A ramped transient returns it to the normal state. Fixed with `rshunt=1e12`.
- In the ramp at ff_cold the output current rose in twelve spikes of 83 to 108 uA (a 13 to 26 MHz limit cycle of the PC ceiling's lift device), which a 1 ns step and reltol 1e-6 reproduce. A long, weak lift (0.3u/8u) holds the ceiling linear, and at most one overshoot of 0.1 us remains.
- With the wide mirror the ceiling sits 69 to 82 IB high, so the output current overshoots for about 1 us during the ramp (190 uA at ss_cold against 104 uA final). The RF cells see it through the tap and still settle within the start-up row. Not fixed, since it means redrawing the OTA's sense device.

## Operating point at ss_cold

Newton's method did not reach the generator's op at ss_cold, and the transient fallback took the last point of a 10 us run, before the taps had settled, so gm x Rref read 0.981 against 1.013 from a 100 us fallback and from the ramp (`benches/blocks/op_states.sp`). The fix is `.nodeset` hints near the normal state (`benches/nodesets.spice`). We compared the op with hints, without them and after a ramp over 57 gm runs (five corners, 17 samples at tt and 30 at ss_cold extracted, 5 on the schematic), and the op with hints never fell back and matched the ramp to 2e-5 in every run.

## Mismatch of gm x Rref

The row holds mean +/- 3 sigma of 30 fixed-seed samples at typical within 0.85 to 1.15, so it needs sigma at most about 4.9 %. The kit draws Vt per instance, so layout matching does not enter. A 30-sample sigma has 13 % standard error, so attempts from 5 on use 300 samples (standard error sigma/sqrt(2(n-1)), about 4 %), with the group breakdown from `flow/mismatch_study.tcl`: one group's devices draw while the rest get mm_ok=0. Devices with mm_ok=0 take no draws, so a group run does not share its samples with the whole run, and each group's sigma is an estimate of its own. The groups are the pair, MC, the tap diodes, the RF cells with their cascodes, and the rest.

| Attempt | Change | Samples | Sigma | 3 sigma band | Pair | MC | Tap | RF cell | Rest | Supply current | Kept, and why |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | pair and MC as single fingers | 30 | 5.5 % | 0.831 to 1.162 | | | | | | 0.89 mA | kept |
| 2 | MC of 7 fingers, PC of 3.5 units | 30 | 6.6 % | 0.816 to 1.212 | | | | | | 1.08 mA | no gain within the error |
| 3 | loads from 1 to 2 kOhm | 30 | 4.4 % | 0.882 to 1.148 | | | | | | 0.89 mA | kept |
| 3b | attempt 3 on the final core | 30 | 6.6 % | 0.803 to 1.198 | | | | | | 0.89 mA | same design, other draws |
| 4 | gate step +20 % by the inner units (gm 9.0 mS) | 30 | 6.6 % | 0.750 to 1.135 | | | | | | not run | no gain within the error |
| 5 | design as built (k = 30) | 300 | 5.79 +/- 0.24 % | 0.824 to 1.170 | 4.42 | 1.86 | 3.16 | 1.17 | 1.13 | 0.898 mA | reference |
| 6 | step 1.33 by k = 40 | 300 | 5.26 +/- 0.22 % | 0.839 to 1.154 | 3.60 | 1.88 | 3.20 | 1.19 | 0.99 | 0.938 mA | lost string headroom, iout_supply (2.37 %), startup_high |
| 7 | step 1.67 by k = 50 | 299 | 5.05 +/- 0.21 % | 0.846 to 1.147 | 3.16 | 1.90 | 3.24 | 1.21 | 0.95 | 0.985 mA | lost string headroom, iout_supply (3.66 %), startup_vt |
| 8 | MC of 6 | 300 | 5.73 +/- 0.23 % | 0.825 to 1.168 | 4.42 | 1.53 | 3.16 | 1.17 | 1.13 | 1.020 mA | no gain within the error |
| 9 | mirror without cascodes, small taps | 300 | 5.83 +/- 0.24 % | 0.813 to 1.162 | | | | | | 0.852 mA | kept for headroom |
| 10 | stop output held by its loop | 300 | 6.54 +/- 0.27 % | 0.806 to 1.199 | | | | | 1.52 (bmcore) | 0.925 mA | kept for headroom |
| 11 | the repaired design as merged | 300 | 6.13 +/- 0.25 % | 0.816 to 1.183 | 4.51 | 1.84 | 3.14 | 1.18 | 1.87 | 0.866 mA | reference |
| 12 | attempt 11 with MC of 6 | 300 | 6.04 +/- 0.25 % | 0.819 to 1.181 | 4.51 | 1.52 | 3.14 | 1.18 | 1.86 | 0.987 mA | costs 121 uA for no real gain |
| 13 | attempt 11, steps 1.25 and 1.33 by k | nominal only | | | | | | | | 0.913 and 0.922 mA | vds_match_mv 44 and 53 mV at ss_hot |
| 14 | NMOS diode, sbot's finger, the stop sink and the cascode bias replica each as two stacked 2 um devices | nominal only | | | | | | | | | gm bench's op at ss_cold needed the fallback (tap_offset 2.6 mV, gm x Rref 2 % low), IB 3 to 10 % higher |
| 15 | the design as built: string 1.2 times, cascodes of 1.5 um fingers, the stop-headroom clamp | 300 | 6.30 +/- 0.26 % | 0.818 to 1.199 | 4.21 | 2.21 | 3.77 | 1.51 | 2.11 | 0.710 mA | reference |
| 16 | attempt 15 with MC of 6 | 300 | 5.83 +/- 0.24 % | 0.829 to 1.181 | 4.21 | 1.83 | 3.77 | 1.51 | 2.10 | 0.799 mA | mirror estimate 4,025 um2, over its 4,000 um2 budget |
| 17 | string 1.25 times, cascodes of 1.5 um fingers | 300 | 6.39 +/- 0.26 % | 0.816 to 1.203 | 4.16 | 2.29 | 3.92 | 1.59 | 2.15 | 0.681 mA | vds_match_mv 31.5 mV at ss_hot and 29.6 at ff_hot |

Attempts 15 to 17 come from `JOBS=2 tclsh flow/mismatch_study.tcl 300 VARIANT` (built, mc6, s125_c15) on the schematic, with the nominal rows at the five corners; bmcore's estimate is 36,633 um2 in all three, over its 35,000 um2 budget since the clamp. Attempts 1 to 4 are single `signoff sim ... gm` runs with 30 samples. Attempts 5 to 8 and 11 to 13 come from `make mismatch-study` or `tclsh flow/mismatch_study.tcl 300 VARIANT` on the schematic, and attempts 9 and 10 from `signoff sim ... gm --samples 300 --schematic` and the study's group procedure. The architecture's fourth revision (Mismatch) adds two runs of the repaired design with one-finger replica cascodes and MC of 6, centred at typical: step 1.67 gave 5.46 % and step 2 gave 5.42 % (pair 3.05 %, rest 2.33 %), and lost iout_supply at ff_hot (2.13 and 2.06 %), vds_match_mv at ss_hot (36 and 80 mV) and supply current (1.09 and 1.13 mA). We did not run those two.

What the table shows:

- The longer string that bounds the trimmed range lowered the pair's term only a little (4.51 to 4.21 %), while the tap diode and MC, now at a lower current and so a higher gm/Id, grew (3.14 to 3.77 % and 1.84 to 2.21 %). The whole went from 6.13 to 6.30 %, within its error. A 1.25 times string continued the trend (attempt 17).
- MC of 6 is the one lever left that helps here: paired on the same draws it lowers sigma by 0.47 +/- 0.27 % (bootstrap), but the mirror's PC grows with it and its estimate passes the budget.
- Only the pair's term follows the gate step, roughly a^2 + b^2/s^2 with a near 2.1 %. The tap diode (3.1 %), the RF cell (1.2 %) and the pair's size are fixed by the specification, so the terms without the pair leave about 4.0 to 4.3 % and the row is out of reach on this cell, as the lock records.
- The rest grew from 1.13 to 1.87 % with the stop loop, since the stop current now follows sbot's chain through the NMOS diode and moves both halves of the step. Making the three NMOS devices four times larger at L = 4 um lowered the diode's Vgs 12 mV at ff_hot and left sbot's finger 18 mV of margin, so it was not kept.
- A larger step through k lowers I1, so the replica cascodes fall below the RF cascode's density and the pair rises above the RF cell's Vds when hot (attempt 13). It also raises the string top toward where the stop output stops holding its ratio.
- One sample of attempt 3b sits at +17 %, and a transient start settles at the same current, so it is a true mismatch state. In attempt 7 one sample stopped on 'timestep too small' and 23 needed the transient fallback.

## Output current over the supply

The first whole-circuit run gave 2.42 % at ss_hot. Holding IB flat changed it only to 2.32 %, while the replica loads on a fixed rail gave 0.61 %, so the main cause is the pair's drains following vdd through the short cascodes. The 2 kOhm loads and the regulated core cascode brought it to 1.90 %.

## Trimmed range

A die with wcs passives is trimmed up, and at ss_hot code 111 asked 93 % of the RF cell's 12.0 mS peak (1.78 mA, M2 4 mV into triode), so the output current changed 2.26, 2.61 and 3.17 % over the supply at codes 101, 110 and 111. A current ceiling that bites only at the top codes when hot was not tried, because the PC ceiling already sits at 69 to 82 IB and a second one would have to track the trim code. We lengthened the whole gate string 1.2 times instead, which lowers the target gm by the same factor and raises the gate step. The RF cell now runs at 9.06 mS and 0.92 mA at tt, and code 111 asks 9.35 mS at 1.23 mA at ss_hot, 78 % of the peak (gm bench with the trim pins tied to vdd). trim_supply reads 1.20 to 1.82 % (`signoff sim signoff/paddock.toml trim_supply`, schematic). The replica cascodes were narrowed to 1.5 um fingers with it, so they keep the RF cascode's current density at the lower current (vds_match_mv 23.0 mV at ss_hot).

## fT bench at ff_hot on the schematic

Since the D1 guard's diode and the clamp came in, the fT bench's operating point at ff_hot fails on the schematic netlist (gmin and source stepping fail and the transient op ends on 'timestep too small'), where before the diode it gave 17.07 GHz and with the diode alone a fallback op gave a wrong 24.92 GHz. Hints on the new nodes (hf, hs, d1s), a footer tied to vdd and an initial gate line did not bring it back. With the replica and OTA extracted, as the sign-off runs it, the op converges and ft_corners is met, so the fault is a marginal operating point of the schematic netlist, not a state of the circuit. The mismatch study's nominal rows, which run on the schematic, list ft_corners as unmeasured for that reason.

## Below the supply range

- In a DC sweep of vdd down to 0.5 V the RF current first rose at every corner near 1 V, before the stop output lost its headroom. The D1 guard's NMOS has vcas on its gate and the replica's D1 on one side, and once the supply falls under about vcas + 0.1 V the first stage's output sits below vcas - Vt, so the guard conducts backwards and feeds D1's current into the first stage. That offset reached 23 mV at 0.92 V at tt and raised the current 10 %. It also moved the output current over the supply range (1.0 mV of offset at ff_hot and 1.08 V against 0.2 mV at 1.32 V). A diode in series blocks the reverse path, and the rise now starts only where the stop output runs out of Vsd (0.81 V at ss_cold, 0.84 V at ss_hot, 0.90 V at the ss/bcs crossing). The diode also took the guard's unintended help out of the supply ramp, so startup_time grew from 16.5 to 18.1 us at ss_hot.
- The stop-headroom clamp compares the stop output's twin with its gate and sinks current out of inj. Its first cut, with a threshold of 1/40 IB and a mirror of 320, held the DC sweeps within 1.06, but on the rising ramp at ss_cold the servo rang near 0.73 V (period about 2.5 us), as the OTA's tail ran out of headroom each time the clamp let the current rise, and peaked at 1.16. A mirror of 80 gave 1.55 there and a 2 pF cap on the clamp's node 1.40. A threshold of 1/160 IB moves the clamp in earlier and gave 1.009. A smaller sink of 20u/2u over a diode of 0.5u/16u, chosen to cut its leakage, lost its ratio when hot (1.41 at ss_hot and 1.51 at ff_hot), since the two lengths differ.
- The clamp's sink leaks from inj with its gate at vss, about 1 % of k IB at ff_hot, which lowers gm x Rref there from 0.982 to 0.971, and with en low it raised pd_iq at ff_hot from 4.3 to 9.4 uA. A footer switch on en cuts the path in power-down (4.5 uA). At 20 um the footer's drop, in weak inversion, halved the sink at ss_cold and the ramp there peaked at 1.06. At 80 um it is 1.009 again.
- At codes 000 and 111 a DC sweep down from 1.32 V peaks at 1.001 (ss_hot) and 1.009 (ss_cold) times the 1.08 V current (the low-supply sweep with the trim pins set, schematic), so the clamp holds at the ends of the trim as well.
- The ramp at ss_cold still rings for about 5 us between 0.71 and 0.76 V on the way up, with the RF current between 0.70 and 0.96 times its 1.08 V value.
- On the sign-off's netlists, with the replica and OTA extracted, the low-supply bench's DC sweeps fell back to a transient op at most points below the range at ss_cold and ran past the 30-minute limit, and at ff_cold one point of the sweep down failed even its fallback. 200 iterations a point and a 1 GOhm shunt on every node remove the fallbacks, and the sweep down now takes 20 mV steps. The sweep up keeps 10 mV steps, because at 20 mV, and with the KLU solver (six times faster), it reached 1.08 V at ss_cold or ff_cold in another state than the operating point, and the bench then judges nothing. The bench still takes about 16 minutes at ff_cold.
- On a later machine of the same kind the same decks fell back at many more points (57 in the sweep up at ff_cold, every point from 0.26 V on, and at 2 mV steps still every point from 0.43 V on), each fallback took about 45 s after failed gmin and source stepping, and the clean-clone sign-off timed out at ff_cold after 30 minutes. Skipping gmin stepping (optran 1 0 1) halves each fallback, so the bench took 24 minutes at ff_cold alone. It gave the same three peaks at tt, ss_hot and ff_hot, the same sweep-up peak at ff_cold, and at ss_cold a sweep-up peak of 1.0140 against 1.0149 (runs of the sign-off's decks by hand, extracted replica and OTA). Skipping source stepping, alone or with gmin stepping, left the transient fallback to fail. A larger abstol or gmin removed the fallbacks between 0.26 and 0.45 V but not above. In the clean-clone sign-off at 3334754 the bench took 31 minutes at ff_cold and 35 at ss_cold, so its time-out is 60 minutes.

## Stop loop

No bench opened the stop loop. The loop-break bench injects at the gates of the stop output and its twin from both sides (voltage and current), as the servo's loop bench does, and gives 62.2 to 71.0 deg at 2.0 to 3.3 MHz over the five corners. A stacked NMOS diode chain, tried to cut the rest term of the mismatch, made the gm bench's op at ss_cold need the transient fallback (tap_offset 2.6 mV, gm x Rref 2 % low) and raised IB 3 to 10 %, so it was backed out (attempt 14).

## Model at held-out points

The pair law was fitted to the balanced chords at the same 27 points where the model is compared, so the comparison was in-sample. The bench now also compares at 0 and 85 C, 1.14 and 1.26 V and codes 001 and 110, which no fit sees. Two operating points at ss needed the fallback, and each is solved again from a neighbour's `.nodeset`, which moved no figure by more than 0.014 %. A chord factor on k IB, fitted against code, supply and temperature, brought model_iout within 3 %.

## Crossings

At ss with bcs passives, 125 C and 1.08 V (ss_res_bcs) Rref is low and the RF cell runs at 95 % of its 12.0 mS peak, so the output current changed 4.9 % over the supply (`make crossings`). The stop output's repair brought it to 2.27 %, still above 2 %, and M2 is in triode there. The 1.2 times longer string of the trimmed range brought it to 1.73 %, and every crossing figure of the gm, supply and startup decks is now met (`make crossings` at a598f4e and the startup deck again with the runner below fixed, schematic). The start-up deck had stopped running at the crossings when it moved its sources into the shared transient file, since the block runner inlined only one level of includes; it now inlines them in turn. M2 stays 32 mV into triode at ss_res_bcs at code 111 (listed under headroom).

## Constant-gm reference

The plain beta multiplier's wide NMOS kept only 52 mV of margin at ss_hot with a 16u/1u PMOS mirror. Doubling the PMOS to 32u/1u lowered its Vsg to 0.51 V, and the NMOS now keeps 0.136 V.

## fT at every corner

The ft bench did not find its op at ss_cold and its fallback ran for minutes, because the bench named the generator xbias at its top and the hints, written for xdut.xbias, never reached it. The generator now sits in a subcircuit called xdut (17.54 to 20.45 GHz, extracted).

## Verilog-A model

- The first pair law came from a sweep with the cascodes at each half's own current, so the drains sat 110 mV off the servo's balance and the model's current read 7 % low at -40 C. The sweep now holds the loads empty and M2's drain at inj's voltage from the core run.
- A square-law EKV fitted gm only within 7 to 9 %. A free exponent with per-temperature specific current, threshold and slope, taken as quadratics in temperature, fits within 1.0 to 1.9 %.
- Finding vc by turns still moved 7 mV in the third round. The core run finds the balance itself by secant steps on d1 - d2 from a rough law's vc, with steps held to 20 mV.
- One deck for all three supplies used hints written for the corner's vdd, and at 1.2 V the fallback left the RF gate 5.7 mV low (4.28 %). Each supply has its own deck.
- At codes 000 and 111 the model read the current 6.2 % low at ss_hot, because inj moves 70 mV over the codes and the pair's law was swept at code 011 only. The pair's law is now fitted to the balanced chords at all three codes as well (2.36 % on gm at ss_hot). The design review found that this fit uses the comparison's own points (see Model at held-out points).
- With stop 0.3 % above sbot the string's imbalance term turned PC's current negative from vc = 0, and every model op was NaN. The term now fades where MC carries almost nothing.
- At ss 20 of 54 transistor ops needed the fallback and the bench took 7.7 minutes, because a scratch run had left the committed hints changed. With the hints restored 2 fall back, and the fallback now runs 20 us.
- After the power-down devices moved the balance point, the secant's slope came out zero at 2.18 uV of error. A zero slope under 10 uV is now taken as converged.

## Power-down mode

- The mode bench never woke, because a B source's `pwl(time, ...)` carries its last slope on and en rose to kilovolts. The pwl now ends with a point at 1 s.
- With the power-down devices in, the ops of several benches at ff_cold, ss_cold and ff_hot needed the transient fallback, and the fT bench's op failed at ff_cold and ff_hot with the OTA extracted. Removing any one group of the new devices brought them back, so the point was marginal. `itl1=400` and hints on the nodes that sit near a rail (pd, su, sdet, sdetn, csen) bring every op back. Hints on the OTA's inner nodes sent gm at ss_cold to the fallback and were dropped.
- `make headroom` skipped seven OTA devices, because its reader took the last word of an inline `$` comment as the model. It now strips them and lists the OTA's bias cascode 76 to 154 mV into triode when hot (listed under headroom).
- The planted kick fault with the wrong sense also fails the normal ramp at tt and ff_cold, since this core's kick is level-sensitive and starts it in the ramp too. Of 24 other slips of the power-down path, each run on a copy at the five corners with the mode and startup benches, none stopped the wake while the ramp passed. The kick fault is kept, wake_alive catches it, and `signoff/pending` lists the fault that only the wake rows would catch.
