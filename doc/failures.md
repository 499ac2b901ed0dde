# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are schematic, from block benches (`flow/blocksim.tcl`) and single-bench `signoff sim` runs made while designing.

## gm of 18 mS is out of reach of the RF cell

The cascoded RF cell (24 fingers of 2 um at 0.13 um, cascode gate at 1.0 V) peaks at 16.1 mS at tt and 12.0 mS at ss_hot, because the cascode pushes the lower device into triode as the current rises. At 1.5 mA it gives 12.0 mS (tt, 27 C). The servo holds gm = 1/Rref for whatever Rref the string defines, so we size Rref for the cell's 1.5 mA region and keep the 18 mS nominal as a stated deviation (README, Operation). With the final string (f = 0.91) the generator holds 10.9 mS (Rref 91.3 Ohm) at typical in the clean-clone CI run of 2026-12-24 (schematic). Found with a DC sweep of the cascoded cell at each corner, now the block deck `rfcell_peak` (peak 16.1 mS tt, 14.5 mS ss_cold, 12.0 mS ss_hot, 19.4 mS ff_cold, 15.7 mS ff_hot, 2026-12-24).

## bmcore

- sbot was 2 to 5 % high, which moved the bank ratio by up to 1.2 %. A self-biased NMOS cascode on a weak-inversion diode of 0.26 to 0.3 V could not keep both the mirror and its cascode saturated when hot. Fixed with a plain diode and a one-finger bias branch (a diode under a cascode diode) that sets the cascode line nc.
- The bank ratio was 0.4 % off. The PMOS mirrors sat at 0.14 V of Vsd, on their knee, so a 2 mV difference in cascode Vsg was enough. Fixed by raising the resistor that sets the cascode line (mirror Vsd 0.19 V at tt), 4u/2u mirror fingers and 8u/1u cascodes.
- IB rose with the supply through DIBL on the 4x core device. Fixed by cascoding that device from nc.
- The core was stuck partly on at ff_cold. The start-up pull-up (0.3u/10u) beat a one-finger sense device, so the kick device fed 417 nA into the PMOS gate line and IB was 10 % high and supply dependent. Fixed with a 5-finger sense device and a 0.3u/20u pull-up.
- The kick device leaked 36 nA at ff_hot (0.23 % of IB) as a 1u/1u device at 3 mV of Vgs. Changed to 0.3u/4u, now 7.8 nA.
- IB rose 0.6 to 1.7 % over the supply, because the 4x core device's cascode drain follows vdd and a plain cascode gains only 25 to 40 (in triode at ss_hot, 1.08 V), so DIBL raised the core current. Fixed with a regulated cascode: a one-finger NMOS at the diode's current density senses the cascode's source and drives its gate. IB now moves 0.09 to 0.25 %.
- The stop output at 0.75 V lost 0.3 to 0.5 % at 1.08 V when hot, because 4u/2u mirror fingers in moderate inversion leave no room for the cascode. Fixed with 8u/2u fingers throughout and a longer cascode-line resistor.
- A 5 fF wire load on the regulated node made the release from the zero state stop with 'timestep too small' at tt. Removed.
- After the mirror widening, the release from a gate line at vdd stopped with 'timestep too small' at ff_hot, because inj's fall from vdd drags the cascode line pc to 0.1 V for 0.2 us. A 0.6 pF cap_cmim from pc to vdd softens the step.
- The stop output cannot hold its ratio to 0.5 % above 0.92 V (ss_cold) and 0.83 V (ss_hot) at 1.08 V, because the cascoded PMOS output needs about 0.23 to 0.35 V. The string top sits near 0.76 V at both corners, so the string's own range fits; not changed.
- The stop cascode sat 77 mV into triode at ss_hot and 152 mV at ss with bcs passives, 125 C and 1.08 V, where the string top leaves the stop output only 0.25 V, and the PMOS mirror fingers kept only 14 to 48 mV of Vds - Vdsat at every case (`make headroom`, 2026-12-25, schematic). The stop output is now one wide PMOS in weak inversion whose twin feeds a copy of sbot, with an amplifier that holds the twin's drain at the stop voltage. The mirror fingers now run at nearly the diode's Vsd, from a cascode line set by a stack of two diodes, and keep at least 82 mV.
- The first cascode-line stack took its sink current from ng, so at ss_cold the operating point settled with the diode line conducting through the kick device while pc stayed high, every cascode was off and ng stayed at zero (`tclsh flow/blocksim.tcl` on a node printout at ss_cold, 2026-12-25, schematic). The sink's gate is now on the nc branch, which conducts with pg.
- With the regulation's sense device at an eighth of the diode's density, nd rose to 0.55 V at ss with bcs passives, the regulated cascode went 155 mV into triode and DIBL on the 4x device raised IB by 10 to 14 % (`tclsh flow/headroom.tcl ss_res_bcs ff_hot_lv`, 2026-12-25, schematic). At 2.5 times the diode's density nd sits 60 to 90 mV above ng, which keeps both the 4x device and its cascode saturated. The higher nd still raises IB by 3 to 5 %, so Rset is 44.8 um long instead of 43.5 um.
- A Miller capacitor from the stop output's gate line to the twin's drain took psrr to 20.8 dB at tt, against 36.2 to 40.0 dB over the corners before (`signoff sim signoff/paddock.toml psrr --corner tt`, 2026-12-25, replica and OTA extracted). The gate line must ride the supply, so the capacitor carried a ripple current into the twin's drain, and the loop copied it into the stop current. The pair now drives a diode that the two PMOS copy, and the dominant pole is a capacitor from the twin's drain to vss. psrr is now 41.2 to 46.6 dB over the corners (the same command at the five corners, replica and OTA extracted).
- With the amplifier sensing stop directly, the stop current answered the string top's own movement, and the servo's phase margin fell to 34 deg at tt with its crossover at 6.9 MHz (`signoff sim signoff/paddock.toml loop --corner tt`, 2026-12-25, replica and OTA extracted). A 400 kOhm, 2.7 pF low-pass between stop and the pair brings it back to 77.2 deg.
- The cascode-line stack needs nearly 1 V at ss_cold and its sink conducts only once the diode line does, so with the new stop output the core came up only near the end of the 10 us ramp, the stop current some 0.9 us later still, and the RF cell's t95 rose to 19.4 us at ss_cold and 19.6 us at ss_hot (`signoff sim signoff/paddock.toml startup`, 2026-12-25, replica and OTA extracted). A second kick device holds pc low while su is high, and t95 is now 16.8 us at ss_cold and 18.5 us at ss_hot, against 17.4 and 19.1 us before the change. The stop current still follows the core about 1 us late, because the pair sees stop through its low-pass.
- sbot's mirror finger and the stop output's copy of it keep only 29 to 38 mV of Vds - Vdsat at ff_hot and at ff, 125 C and 1.08 V (`make headroom`, 2026-12-25, schematic). They run at exactly the NMOS diode's Vds so that they copy it without DIBL error, and the diode's own Vgs is only 26 mV above its Vdsat there. Moving them higher takes the margin from their cascodes, because the string bottom at 0.45 V leaves the two devices 87 mV of margin together. Not changed.

## fT extractor

- scikit-rf read a Touchstone 1.x file whose frequency falls as one S row followed by noise data, so a whole file became one frequency without an error. The extractor now refuses a row whose frequency does not rise and checks the count of frequencies against the rows.
- scikit-rf reads the data as one flat list of numbers, so a short row followed by a long one was accepted. Every row is now checked for exactly nine finite numbers first.
- PSP's cgg is intrinsic only (20.8 fF at tt against 62.8 fF with the overlaps cgsol and cgdol), so gm/(2 pi cgg) read about 100 GHz. The bench's cross-check sums all three.

## ota

- A plain NMOS pair went into triode with the inputs 30 mV below vdd, because the first-stage output sits one PMOS Vsg (about 0.36 V) below vdd, more than a long NMOS's Vt. Gain fell to 44 to 57 dB and the offset rose to 8 mV. Fixed with a self-cascode pair whose upper device is at 0.13 um, where Vt is about 0.48 V.
- The DC gain was only 55 dB, because the sg13_lv NMOS at 1 um has an Early voltage near 2 V and a plain sink set the second stage's gain. Fixed with a cascoded sink, which also took the supply tracking from -42 to -54 dB.
- The systematic offset was 1.5 to 2.8 mV. The sink's drain voltage differed from its reference diode's, and the output PMOS was not at the load's current density. Fixed with a cascode inside the reference diode's loop and density matching.
- The random offset was 7.4 mV (sigma) with a 2u/0.13u upper pair device. Raised to 16u in 8 fingers, 3.8 mV.
- A pwl value overrides a source's dc value in a transient, so a bench started at the wrong operating point. The DC level is now written into the pwl.

- The PC ceiling, added to the OTA after its block bench was written, clamps the output's low swing. The block bench held a fixed 10 uA bias at every corner, so at ff_hot the clamp sat near vdd - 0.45 V and the bench's falling slew step and its ff_hot gain failed. The bench's held output level was moved from vdd - 0.65 V to vdd - 0.45 V, nearer the generator's own gate line (vdd - 0.44 to vdd - 0.57 V). Each OTA of the bench now takes its bias from a bmcore of its own, as in the generator (`make blocks`, ota, 2026-12-24, schematic). The falling step still fails at every corner, because it runs past the ceiling (vdd - 0.54 V at ff, vdd - 0.63 V at ss). At ff_hot the ceiling's lift device already carries 0.11 uA at the operating point, so the OTA's gain there is 23 dB and the servo's loop gain 32 dB (loop bench, schematic, against 68 dB at tt). Every gm and loop row passes, so this is not fixed yet and stays listed.

- The mirror's new PC (48 fingers of 10 um at 0.5 um) needed a new ceiling sense. xcsen is now 4 of those fingers (40u/0.5u), a twelfth of PC as before. With PC's drain held at 0.65 V and the OTA's inputs driven apart, the ceiling moves from 683, 501, 1067, 588 and 999 uA to 718, 534, 951, 632 and 1039 uA at tt, ss_cold, ss_hot, ff_cold and ff_hot (`tclsh flow/blocksim.tcl benches/blocks/pc_ceiling.sp` at the five corners on the old and the new cells, 2026-12-25, schematic). The change is -11 to +7.5 %, because the old PC shared its Vds with a cascode. The ceiling stays at least 2.4 times PC's own current at every corner, and the six release decks return to the normal current at every corner (`signoff sim signoff/paddock.toml startup_gnd` and the five others, 2026-12-25, replica and OTA extracted). The wider sense device makes the OTA's PMOS row taller, and the drawn OTA grows from 6164 to 6652 um2 (`signoff run signoff/ota.toml`, 2026-12-25).

- With the wide mirror the gate line sits 0.31 to 0.49 V below vdd and the ceiling 0.42 V (ff_hot) to 0.53 V (ss_cold) below vdd, so the OTA's block bench, held at vdd - 0.45 V, read the ceiling's lift. Its gain fell to 28 dB at tt and -13 dB at ff_hot, and the range bench, held at vdd - 0.65 V, read -12 to -40 dB at every corner (`tclsh flow/blocksim.tcl benches/blocks/ota.sp` and `ota_range.sp` at the five corners, 2026-12-25, schematic). Both now hold the output at vdd - 0.32 V, near the generator's gate line at ff_hot, and the rising step runs from there to vdd - 0.05 V. The block bench then gives 66.7 dB at tt and 39.0 dB at ff_hot. The falling step still runs past the ceiling and fails at every corner.

- The servo's phase margin fell to 54.9 deg at ff_cold, against at least 55 deg, after the mirror lost its cascodes (`signoff run signoff/paddock.toml`, 2026-12-25, replica and OTA extracted). PC and the outputs are now wide fingers of 10 um at l = 0.5 um, whose higher gm/Id took the loop's crossover to 5.8 MHz at ff_cold, close to the OTA's output pole, which PC's gate load keeps low. The six Miller units are now 14 x 22 um instead of 12 x 18 um, so the cap grows from 1.94 to 2.77 pF (1848 um2 at 1.5 fF/um2) and the OTA's own unity-gain frequency at tt is now 0.78 MHz (`tclsh flow/blocksim.tcl benches/blocks/ota.sp tt`, 2026-12-25, schematic). The array is 4 um wider and 12 um taller, and the drawn OTA grows from 6652 to 7261 um2 (`signoff run signoff/ota.toml`, 2026-12-25). With the new OTA drawn and extracted, the servo gives (`signoff sim signoff/paddock.toml loop`, `psrr` and `startup`, 2026-12-25, replica and OTA extracted):

  | Corner | Phase margin | Crossover | psrr | RF t95 |
  |---|---|---|---|---|
  | tt | 70.7 deg | 3.29 MHz | 38.7 dB | |
  | ss_cold | 71.0 deg | 2.91 MHz | 38.4 dB | 15.77 us |
  | ss_hot | 77.3 deg | 2.08 MHz | 36.4 dB | 16.87 us |
  | ff_cold | 64.8 deg | 4.35 MHz | 38.3 dB | |
  | ff_hot | 72.2 deg | 3.35 MHz | 36.6 dB | |

  Note that the OTA's own loop bench at ff_hot still finds its operating point only through ngspice's transient fallback in `signoff run signoff/ota.toml`, with the old cap as with the new one.

- The in-range falling step of the OTA's block bench, vdd - 0.25 V to vdd - 0.50 V, ran into the wide mirror's PC ceiling at four corners, which now sits 0.40 V (ff_hot) to 0.53 V (ss_cold) below vdd (`tclsh flow/blocksim.tcl benches/blocks/ota.sp` at the five corners, 2026-12-25, schematic). The step now ends at vdd - 0.37 V, above the ceiling at every corner, and gives 0.17 to 0.32 V/us.
- The ceiling deck read IB at the string top, where the stop loop collapsed because the deck left the string's centre floating, so it printed 0.002 uA and a ceiling of 294,000 IB at tt (2026-12-25, schematic). It now reads IB at the OTA's bias input and ties the centre through 1 GOhm, and gives 69 to 82 IB with the OTA's inputs driven apart.

## mirror

- The cascoded mirror left its cascodes 20 mV into triode at ss_hot and its cascode bias device (xnb2) 15 mV into triode, because vdd less one tap Vgs leaves 0.42 V for two PMOS (`tclsh flow/headroom.tcl ss_hot`, 2026-12-25, schematic). The cascodes and their bias branch are gone. PC and the four outputs are single wide devices whose drains sit at vc (MC) and at each tap diode, which runs at MC's density, so the ratio holds without a cascode. Each device now keeps 0.256 V of Vds - Vdsat at ss_hot, 0.275 V at ss_cold, 0.184 V at ss_res_bcs and 0.341 V at ff_hot_lv (`tclsh flow/headroom.tcl ss_hot ss_res_bcs ff_hot_lv ss_cold`, 2026-12-25, schematic).
- The first sizing, 240u/1u units (Vdsat 0.183 V at ss_hot), cut the phase margin from 81.6 to 56.8 deg at ff_cold (loop bench with `--schematic`, 2026-12-25). The wider PC has a higher gm/Id, so the crossover rises, and its 9 pF of gate load lowers the OTA's output pole. With the same width at l=0.75u the margin was 59.4 deg and at l=0.5u 62.7 deg, so the units stay at l=0.5u (Vdsat 0.165 V at ss_hot). The margin is 62.1 deg at ff_cold in the final run (`signoff sim signoff/paddock.toml loop`, 2026-12-25, replica and OTA extracted).
- A unit of 12 fingers of 20 um needed 0.437 V of Vsg at 131 uA and ss_hot, against 0.403 V with 24 fingers of 10 um and 0.401 V with 48 of 5 um (a sweep of one unit at 0.42 V of Vds, 2026-12-25, schematic). Fingers stay at 10 um.
- After the change the gate line sits 0.31 to 0.49 V below vdd, and the operating-point hint of vdd - 0.52 V sent the loop bench at ss_cold and ff_hot, and the generator's own op at ss_cold, to ngspice's transient fallback (`signoff run signoff/ota.toml`, 2026-12-25, extracted OTA). The hint is now vdd - 0.44 V in nodesets.spice and in the loop and rf2g4 benches, and neither run falls back.

## bias_tap

- The tap held 32 pF of cap_cmim (21,300 um2) behind 50 kOhm, and its pole of 1.6 us left the RF cell's t95 at 19.03 us at ss_hot with the new mirror, against the 18 us aim (`signoff sim signoff/paddock.toml startup --schematic`, 2026-12-25). R1 is now 20 straight rppd strips of 0.5 x 50 um in series and the cap two 30 x 30 um units, so R1 C is 1.38 us at typical, 1.71 us at ss_hot and 1.14 us at ff_hot. rhigh was not used, because its R C spreads three times over the corners against 1.5 times for rppd. The pole trades the supply rejection at 1 MHz against the start-up at ss_hot. With four 22 x 22 um units (2.92 pF) and 20 strips, the strip length was swept (`signoff sim signoff/paddock.toml psrr startup --schematic`, 2026-12-25):

  | Strip length | R1 C at typical | psrr ss_hot | psrr ff_hot | RF t95 ss_hot | RF t95 ff_hot |
  |---|---|---|---|---|---|
  | 40 um | 1.19 us | 32.7 dB | 34.7 dB | 16.17 us | 9.03 us |
  | 45 um | 1.34 us | 33.8 dB | 35.7 dB | 16.94 us | 9.48 us |
  | 50 um | 1.49 us | 34.7 dB | 36.6 dB | 17.71 us | 9.97 us |
  | 55 um | 1.64 us | 35.5 dB | 37.4 dB | 18.49 us | 10.47 us |

  The two 30 um units (2.71 pF) with 50 um strips take less area for nearly the 45 um point's pole. They give 33.9 dB at ss_hot and 35.7 dB at ff_hot, and 17.20 us at ss_hot (`signoff sim signoff/paddock.toml psrr startup`, 2026-12-25, replica and OTA extracted). No bypass of R1 during start-up is needed.
- With the smaller cap the gm bench reads gm x Rref 1.1 to 1.3 % low at every corner (0.9885 at tt against 1.0012, 0.9727 at ss_hot against 0.9860). The bench drives the RF gate through a source in series at 100 kHz, and the gate's own current into the tap, which now has its pole near 115 kHz, leaves about 1.25 % less than the source's 1 V across the gate. The same deck with the gate's own AC voltage as the denominator, or at 1 kHz, gives 1.0012 at tt (a copy of the gm bench run with `tclsh flow/blocksim.tcl` at tt, ss_hot and ff_hot, 2026-12-25, schematic). The trim bench, the rf2g4 bench's 100 kHz reference and the model bench's transistor side take gm the same way. Not fixed yet, so gm_typical holds with 0.35 % of margin instead of 1.5 %.
- The tap's noise deck first took R1's noise as the difference between the filter node's noise and the diode node's. The diode's flicker noise, five times R1's thermal noise at 1 kHz, and the RF gate's leakage conductance left ratios of 0.88 to 0.99 against 4kT R1. The deck now sums R1's strips from ngspice's noise summary, which gives 1.0001 to 1.0005 (`tclsh flow/blocksim.tcl benches/blocks/tap_noise.sp` at the five corners, 2026-12-25, schematic).

## replica

- The cascodes of 4 fingers carried I1 at under half the RF cascode's current a finger, so the pair sat 37 to 72 mV above the RF cell's Vds (tt 50.6, ss_cold 36.9, ss_hot 68.1, ff_cold 39.0, ff_hot 72.3 mV, gm bench with the Vds lines, `signoff sim signoff/paddock.toml gm`, 2026-12-25, replica and OTA extracted). Fixed with cascodes of 2 fingers, which leave 0.4 to 15.6 mV (table below).
- With the pair at the RF cell's Vds the replica's error shrank, and gm x Rref at typical rose from 0.99999 to 1.0283 (gm bench with `--schematic`, 2026-12-25), outside the typical band. Shortening the outer string units alone would have lowered Rref by 3 % and raised the RF cell's current to about 1.31 mA, nearer its gm peak at the top trim codes. We moved length from the outer units to the inner ones at the same total instead (inner 11.57 um, outer 4.14 um, so f = 0.933), which keeps Rref and the cell's current and makes dV 2.7 % larger. gm x Rref at typical is then 0.99964 (extracted).
- The supply row got worse. The output current now changes 2.13 % over 1.08 to 1.32 V at ss_hot, against 1.88 % with 4-finger cascodes and the specification's 2 % (`signoff sim signoff/paddock.toml supply`, 2026-12-25, replica and OTA extracted; 1.32, 1.18, 2.13, 1.10 and 1.82 % at tt, ss_cold, ss_hot, ff_cold and ff_hot against 1.24, 1.02, 1.88, 1.00 and 1.58 % before, both on the schematic). The cascodes' DIBL still passes about 65 mV/V of the loads' rise to x1 and inj (15.7 mV over the sweep at ss_hot, 17.2 mV before), because it does not depend on the finger count. The pair now sits nearer its knee, so the same rise moves its chord more and the servo pulls vc down 2.6 mV instead of 2.3 mV. M2 carries about twice the RF cell's current a finger, so it has the least margin (68 mV at ss_hot, 123 mV before). Two scratch runs with ideal supplies show where the rest comes from (`flow/blocksim.tcl` at ss_hot, schematic, not kept). With the loads on a fixed 1.08 V rail the change is 0.49 %, and with bmcore on a fixed rail it is 1.78 %, so bmcore's own supply dependence adds about 0.35 %. Cascodes of 3 fingers (scratch, string not re-centred) give 1.89 % but put x1 at 0.386 V, about 50 mV above the RF cell. Not fixed. The row misses at ss_hot on this design.
- At ss with bcs passives, 125 C and 1.08 V (ss_res_bcs) M2 is 40 mV into triode (Vds 0.278 V, Vdsat 0.318 V, against +45 mV before), because the RF cell itself keeps only 28 mV there and M2 runs at twice its density. M1 keeps 66 mV and the cascodes 275 mV (`tclsh flow/headroom.tcl ss_hot ss_cold ss_res_bcs`, 2026-12-25, schematic). At ss_hot and ss_cold every replica device keeps at least 67 mV.

| Corner | M1 Vds | M2 Vds | RF cell Vds | vds_match_mv | gm x Rref |
|---|---|---|---|---|---|
| tt | 0.3525 V | 0.3525 V | 0.3529 V | 0.38 | 0.99964 |
| ss_cold | 0.2825 V | 0.2825 V | 0.2917 V | 9.22 | 1.01405 |
| ss_hot | 0.3478 V | 0.3475 V | 0.3323 V | 15.59 | 0.98761 |
| ff_cold | 0.3555 V | 0.3556 V | 0.3697 V | 14.15 | 1.01602 |
| ff_hot | 0.4281 V | 0.4281 V | 0.4161 V | 11.96 | 0.99138 |

The table is from `signoff sim signoff/paddock.toml gm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` (2026-12-25, replica and OTA extracted).

## Servo states

- With no guards, the operating point of the whole generator settled at zero current at ss_cold and ff_cold and at 1.2 mA an output at ff_hot, the two states the design review predicted. A gate-line sweep with the loop open had shown the latch boundary at ff_hot at a gate line of 0.395 V (vc 0.955 V). Fixed with the three guards in the OTA.
- The first servo start-up guard was a 5 uA sink on the gate line. At ff_hot it lost to the OTA's output stage, whose inputs both sat at vdd, outside their range, and the gate line stayed at 1.24 V. The guard now pulls the first stage's output up with 5 uA, which overrides the 2.5 uA first stage, so the OTA's own 40 uA sink takes the gate line down.
- One mismatch sample of the gm bench gave gm x Rref = 1.39. The op found the normal state, but the AC run computes its own operating point, gmin stepping hit a singular matrix at the rppd string's inner nodes, and ngspice's transient fallback settled elsewhere. A transient with every source ramped together in 1 us or 10 us returns the same sample to the normal state, so the state is not a DC solution the circuit reaches. Fixed with `rshunt=1e12` in the simulator options, which brings the AC operating point back to the normal one.
- During the 10 us supply ramp at ff_cold the output current rose in a train of twelve spikes of 83 to 108 uA between 5.57 and 6.13 us, while the supply passed 0.73 to 0.81 V (`make plots`, 2026-12-24, schematic). This is circuit behaviour, not a step artefact, because the plot_startup deck with a 1 ns maximum step, and with 0.2 ns and reltol 1e-6, gives the same spikes to 1 uA (2026-12-25, schematic). At that supply IB is still low, so the PC ceiling sits near the current the servo asks for. Each time csen crossed, the 1u/0.5u lift device dumped up to 55 uA into the first stage's output, the output device pulled the gate line up and the current fell by 60 uA. The lift then let go and the OTA's sink slewed the gate line down again, a limit cycle of 13 to 26 MHz. Fixed with a long, weak lift (0.3u/8u), so the ceiling holds the gate line in a linear loop. A 1u/2u lift, or a 10 x 10 um cmim cap from csen to vss, left the train in place.
- With the weak lift each corner keeps at most one overshoot during the ramp, 118 uA at 5.59 us at ff_cold, 36 uA at 6.92 us at tt (30 uA before) and 73 uA at 7.91 us at ss_cold (`make plots`, 2026-12-25, schematic). Each is the ceiling catching the fast rise that follows the start-up guard's release, as the same deck at 0.5 ns steps shows. The ceiling is below the final current at that supply, so the output then follows it up with the supply until the servo takes over. The overshoot stays below the final current and is gone within 0.1 us, so it is left alone.
- The weak lift also stops the ceiling from pulling at the hot corners' operating point. At ff_hot the output current goes from 153.3 to 156.5 uA and gm x Rref from 0.979 to 0.989 (`signoff sim signoff/paddock.toml gm --corner ff_hot --samples 0`, 2026-12-25, extracted replica and OTA). The servo's low-frequency loop gain there goes from 32 to 52.8 dB (loop bench with `--schematic`, 2026-12-25). On the OTA's block bench (`tclsh flow/blocksim.tcl benches/blocks/ota.sp` at the five corners, 2026-12-25, schematic) the gain at ff_hot goes from 23 to 42.8 dB, and the ceiling lets the output fall to vdd - 0.55 V (ff_cold) to vdd - 0.66 V (ss_hot). The falling step now passes at ss_hot and still fails at the other four corners.

- With the wide mirror and the repaired core the output current overshoots during the supply ramp to 190 uA at ss_cold (final 104 uA), 173 uA at ff_cold (128 uA) and 162 uA at ss_hot (130 uA), each for about 1 us (`make plots`, 2026-12-25, schematic). The PC ceiling now sits 69 to 82 IB high, against about 52 IB before, so it no longer catches the fast rise below the final current after the start-up guard lets go. The RF cells see the overshoot through the tap's filter and still settle within 16.9 us at ss_hot. Not fixed, for lack of time in this revision; lowering the ceiling means redrawing the OTA's sense device again.

## Operating point at ss_cold

At ss_cold Newton's method does not reach the generator's operating point from zero, and gmin and source stepping fail as well. ngspice then falls back to its transient op, a 10 us run with every source at its full value, and takes the run's last point as the operating point. By then the servo has settled, but the bias_tap filters have not, so each RF gate still sits about 5 mV below vc. The output current is right and the RF cell's is 5 % low, so gm x Rref reads 0.981 (0.978 with the earlier ceiling lift, since the figure depends on the path the run took). The same deck with ngspice's transient op run to 100 us, and the last point of the 10 us supply ramp, agree with each other to 1 uV and give 1.013.

| State | iout0 | RF drain | Gate line | vc | RF gate | RF Vds | Pair Vds | Vds - Vdsat: RF, RF cascode, M1, M2, replica cascodes | gm x Rref |
|---|---|---|---|---|---|---|---|---|---|
| transient op, 10 us | 104.316 uA | 0.947 mA | 0.5095 V | 0.7026 V | 0.6972 V | 0.296 V | 0.329 V | 0.123, 0.622, 0.181, 0.121, 0.411 V | 0.981 |
| transient op, 100 us | 104.316 uA | 1.001 mA | 0.5095 V | 0.7026 V | 0.7026 V | 0.292 V | 0.329 V | 0.115, 0.624, 0.181, 0.121, 0.411 V | 1.013 |
| 10 us ramp, at 60 us | 104.316 uA | 1.001 mA | 0.5095 V | 0.7026 V | 0.7026 V | 0.292 V | 0.329 V | 0.115, 0.624, 0.181, 0.121, 0.411 V | not run |

The figures are from `tclsh flow/blocksim.tcl benches/blocks/op_states.sp ss_cold` (2026-12-25, schematic, with the weak ceiling lift described under Servo states). Every device keeps at least 0.115 V of Vds - Vdsat in all three states, so no device is near its knee and the servo's state is the same in all of them. Only the filter differs.

The fix is a set of `.nodeset` hints near the normal state (nodesets.spice among the benches), included by the DC and AC benches. With them Newton's method converges at ss_cold and gm x Rref is 1.013, on the trend of the other cold corners (1.012 at tt and 1.017 at ff, both at -40 C, on the temperature plot). On the extracted replica and OTA the gm bench gives 1.01297 (`signoff sim signoff/paddock.toml gm --corner ss_cold`, 2026-12-25), and the same deck with the hints taken out falls back and gives 0.975.

The hints are true hints, not a forced state. We compared three operating points for each of 57 runs of the gm bench (2026-12-25, before the lift change): the gm deck as signoff wrote it, the same deck without the hints, and the same netlist with the 10 us supply ramp. The runs were the five corners and 17 fixed-seed samples at tt, extracted, 30 samples at ss_cold, extracted, and samples 1, 5, 9, 15 and 17 at tt on the schematic. The op with the hints never fell back, and its output and RF drain currents agree with the ramp's final currents to 2e-5 in every run. Without the hints every ss_cold run falls back, 3.7 % low in gm x Rref, and so do samples 3, 13 and 14 at tt, 0.2 to 0.3 % low.

With the hints and the weak lift, no run shows ngspice's transient op: gm (30 samples), supply, psrr, loop and rf2g4 at ss_cold, gm at tt with 17 samples (`signoff sim signoff/paddock.toml BENCH --corner C`), and the 94 runs of `signoff run signoff/paddock.toml` (2026-12-25, extracted replica and OTA).

## Mismatch of gm x Rref

The row asks for 3 sigma within +/-15 % over 30 fixed-seed samples at typical. The kit draws Vt per instance, so layout matching does not enter.

| Attempt | Change | Samples | Sigma | Mean | 3 sigma band | Supply current | Worst corner | String top at ss_hot |
|---|---|---|---|---|---|---|---|---|
| 1 | replica pair and MC as single fingers (the design as built) | 30 | 5.5 % | not recorded | 0.831 to 1.162 | 0.89 mA | not recorded | not recorded |
| 2 | MC of 7 fingers and PC of 3.5 output units, spending the supply margin on MC's area | 30 | 6.6 % | not recorded | 0.816 to 1.212 | 1.08 mA | not recorded | not recorded |
| 3 | loads RL from 1 to 2 kOhm, so the OTA's offset and the loads' mismatch move dI half as much | 30 | 4.4 % | not recorded | 0.882 to 1.148 | 0.89 mA | not recorded | not recorded |
| 3, final core | attempt 3 with the final bmcore (regulated cascode, wider mirror fingers) | 30 | 6.6 % | not recorded | 0.803 to 1.198 | 0.89 mA | not recorded | not recorded |
| 4 | gate step dV up 20 % (12 inner string units) | 30 | 6.6 % | not recorded | 0.750 to 1.135 | not run | not recorded | not recorded |
| 5 | the design as built (variant built: bank units of 6 fingers, k = 30, inner string units 11.27 um, outer 5.64 um, MC of 4 fingers) | 300 | 5.79 +/- 0.24 % | 0.9969 | 0.824 to 1.170 | 0.898 mA | 0.9790 at ff_hot | 0.767 V |
| 6 | gate step up a third (dv133: bank units of 8 fingers, k = 40, inner units 15.03 um, outer 8.81 um) | 300 | 5.26 +/- 0.22 % | 0.9967 | 0.839 to 1.154 | 0.938 mA | 1.0202 at ff_cold | 0.803 V |
| 7 | gate step up two thirds (dv167: bank units of 10 fingers, k = 50, inner units 18.78 um, outer 12.75 um) | 299 | 5.05 +/- 0.21 % | 0.9964 | 0.846 to 1.147 | 0.985 mA | 1.0239 at ff_cold | 0.840 V |
| 8 | MC of 6 fingers fed by PC of 3 output units (mc6) | 300 | 5.73 +/- 0.23 % | 0.9967 | 0.825 to 1.168 | 1.020 mA | 0.9790 at ff_hot | 0.767 V |
| 9 | mirror without cascodes (output units of 24 fingers of 10 um at 0.5 um) and the bias_tap of 20 narrow strips and 2.71 pF | 300 | 5.83 +/- 0.24 % | 0.9876 | 0.813 to 1.162 | 0.852 mA | 0.9727 at ss_hot | 0.768 V |
| 10 | the stop output (in its own worktree, with the cascoded mirror and the large tap) held to a copy of sbot by a loop, with the core's headroom repairs (variant built of the new core) | 300 | 6.54 +/- 0.27 % | 1.0023 | 0.806 to 1.199 | 0.925 mA | 0.9791 at ss_hot | 0.768 V |
| 11 | the whole repaired design as merged: stop output held by its loop, mirror without cascodes, small taps, 2-finger replica cascodes and the re-centred string (variant built) | 300 | 6.13 +/- 0.25 % | 0.9996 | 0.816 to 1.183 | 0.866 mA | 0.9829 at ss_hot | 0.768 V |
| 12 | attempt 11 with MC of 6 fingers (mc6) | 300 | 6.04 +/- 0.25 % | 0.9999 | 0.819 to 1.181 | 0.987 mA | 0.9829 at ss_hot | 0.768 V |

Attempt 9 is the netlist with the cascode-free mirror and the small tap, run with `signoff sim signoff/paddock.toml gm --corner tt --samples 300 --schematic` on 2026-12-25 without the group breakdown. Its sigma equals attempt 5's within the standard error. Its mean and worst corner read about 1.2 % low, because the gm bench's 100 kHz drive is now loaded by the tap (see bias_tap). The new netlist moves every draw, and the 30-sample row with the replica and OTA extracted now reads 0.891 to 1.102 (sigma 3.51 %) against 0.809 to 1.185 before (`signoff sim signoff/paddock.toml gm --corner tt`, 2026-12-25). That is a luckier draw, not a gain, as the 300 samples show.

Attempt 2 did not help within the 13 % standard error of a 30-sample sigma and was not kept. Attempt 3 met the row with the bmcore of that moment and was kept. With the final bmcore the same seeds give 0.803 to 1.198, because the core's added devices shift every later draw, so two draws of nearly one design differ by more than the row's margin. One sample (5) sits at +17 %, and a transient start of that sample settles at the same current as its operating point, so it is a true mismatch state, not a solver artefact. Attempt 4 lowered gm to 9.0 mS (the chord gm is k/(f Rinner)) without narrowing the spread and was not kept. The row stays open. The breakdown with one block's devices drawing at a time (30 samples each, schematic, 2 kOhm loads and the final bmcore, run on 2026-12-24 with a first group script that the study below has replaced) gives sigma 5.33 % for the replica block (pair, MC, loads, string), 3.36 % for the bias_tap diode against its RF cell, 1.45 % for the RF cell, 0.80 % for the OTA's offset, 0.76 % for bmcore and 0.61 % for the mirror, and 6.57 % with all drawing together. The replica group's mean is 0.980, 2 % low, so its draws are skewed as well as wide. The bias_tap diode is fixed by the specification at 1/12 of the RF cell.

Attempts 5 to 8 come from `JOBS=4 make mismatch-study` (`flow/mismatch_study.tcl`), run on 2026-12-25 on the schematic, because the drawn replica does not follow a change of the cells. Each variant is built in its own copy of the cells and benches and run at every bench and corner without mismatch, which gives the supply current at tt, the worst corner of gm x Rref and the string top at ss_hot (the gm bench at ss_hot runs at 1.08 V). Then the gm bench runs 300 fixed-seed samples at tt. The outer string units of dv133 and dv167 were found with `tclsh flow/mismatch_study.tcl centre VARIANT` on the same date, which brings gm x Rref at typical to 0.99997 and 1.00000. The standard error of sigma is sigma/sqrt(2(n-1)), as for a normal population, so about 4 % of sigma at 300 samples against 13 % at 30.

A larger gate step narrows the pair's term and the total, by more than the combined standard error of the two runs (0.33 %), but both step variants lose rows that the design as built meets:

| Variant | Rows lost | Figure |
|---|---|---|
| dv133 | string_headroom | string top 0.277 V below vdd at ss_hot (at least 0.3 V) |
| dv133 | iout_supply | 2.37 % at ss_hot (at most 2 %) |
| dv133 | startup_high | no value: the release from a gate line at vdd stops with 'timestep too small' at ss_cold |
| dv167 | string_headroom | 0.240 V at ss_hot |
| dv167 | iout_supply | 3.66 % at ss_hot, 2.15 % at ff_hot |
| dv167 | startup_vt | no value: the release from vc near Vt stops with 'timestep too small' at tt |

The string top rises with the step, 0.803 V (dv133) and 0.840 V (dv167) against 0.767 V as built at ss_hot and 1.08 V. That takes bmcore's stop output near or past the 0.83 V where it stops holding its ratio at ss_hot (see bmcore above), which is the likely cause of the supply row's loss. mc6 holds every row at 1.02 mA, but its 5.73 +/- 0.23 % is no real gain over 5.79 +/- 0.24 %. We keep the design as built. In dv167 one sample (216) of the run with every device drawing gave no figure, because its operating point stopped on 'timestep too small', so its figures are over 299 samples. 23 of its samples needed ngspice's transient fallback for the AC operating point (5 in dv133, none as built).

The breakdown below has only one group's devices drawing at a time. A device outside the group gets mm_ok=0, which still takes its random draws, so every group sees the same draws for its own devices as the run with every device drawing. The groups are the pair (M1 and M2), MC, the four bias_tap diodes, the RF cells with their cascodes in the testbench's fixture, and the rest (replica loads and cascodes, the strings, OTA, mirror, bmcore and the taps' resistors and capacitors). Sigma is in % with its standard error, from the same runs as attempts 5 to 8:

| Group | built | dv133 | dv167 | mc6 |
|---|---|---|---|---|
| all | 5.79 +/- 0.24 | 5.26 +/- 0.22 | 5.05 +/- 0.21 | 5.73 +/- 0.23 |
| pair | 4.42 +/- 0.18 | 3.60 +/- 0.15 | 3.16 +/- 0.13 | 4.42 +/- 0.18 |
| mc | 1.86 +/- 0.08 | 1.88 +/- 0.08 | 1.90 +/- 0.08 | 1.53 +/- 0.06 |
| tap | 3.16 +/- 0.13 | 3.20 +/- 0.13 | 3.24 +/- 0.13 | 3.16 +/- 0.13 |
| rf_cell | 1.17 +/- 0.05 | 1.19 +/- 0.05 | 1.21 +/- 0.05 | 1.17 +/- 0.05 |
| rest | 1.13 +/- 0.05 | 0.99 +/- 0.04 | 0.95 +/- 0.04 | 1.13 +/- 0.05 |
| floor without the pair | 4.01 | 4.01 | 4.06 | 3.88 |

The floor is the mc, tap, rf_cell and rest terms summed in power, so it is what a perfect pair would leave. It measures 3.9 to 4.1 %, a little under the design review's estimate of 4.6 % (item R4), and the groups summed in power (5.97 % as built) come close to the run with every device drawing (5.79 %), so the terms are nearly independent. Only the pair's term follows the gate step. A sigma near 4.2 % would need the pair's term near 1.3 %, far below the 3.60 % of dv133, which already costs the string headroom.

Attempt 10 comes from the study's group runs on the new core (`flow/mismatch_study.tcl` procedures, 300 samples at tt, 2026-12-25, schematic); its supply current and worst corner are from `signoff sim signoff/paddock.toml iq gm` at the five corners on the same date, with the replica and OTA extracted. It is worse than attempt 5 by more than the combined standard error. With only bmcore's devices drawing, sigma is 1.52 +/- 0.06 % on the new core against 0.59 +/- 0.02 % on the core as built before (the commit before the change, same procedure and seeds). Of the new core's term, the NMOS diode and its two copies (sbot's mirror finger and the stop loop's reference sink) give 1.51 +/- 0.06 % and the stop loop's PMOS and amplifier 0.31 +/- 0.01 %. The stop current now follows sbot's own chain through the NMOS diode, so that diode's error moves both halves of the gate step together, where before only the lower half followed it. Making the three NMOS devices four times larger at the same density would halve the term, but at L = 4 um the diode's Vgs fell 12 mV at ff_hot and took sbot's mirror finger to 18 mV of Vds - Vdsat (`tclsh flow/headroom.tcl`, 2026-12-25, schematic), so that was not kept. Stacking two 2 um fingers in series would keep the diode's Vgs and is the next thing to try.

With the replica cascodes of 2 fingers and the string re-centred (see replica above), the study's variants are the design as built and steps of 1.25 and 1.33 times it, each with MC of 4 and of 6 fingers. dv125 has bank units of 7.5 fingers (k = 37.6, inner units 14.50 um, outer 6.41 um) and dv133 units of 8 fingers (k = 40, inner 15.43 um, outer 7.23 um), with the outer units from `centre` (gm x Rref at typical 1.00005 and 1.00003). Their nominal rows on today's bmcore and mirror (`JOBS=2 tclsh flow/mismatch_study.tcl 0 VARIANT`, and `30 built` for the design as built, 2026-12-25, schematic) show that a larger step lowers I1, so the cascodes fall below the RF cascode's density and the pair rises above the RF cell's Vds when hot:

| Variant | Supply current at tt | vds_match_mv, tt / ss_hot / ff_hot | Output current over the supply at ss_hot | String top at ss_hot | Rows met as built and lost |
|---|---|---|---|---|---|
| built | 0.884 mA | 0.4 / 15.6 / 12.0 | 2.13 % (missed as built) | 0.768 V | |
| dv125 | 0.913 mA | 20.4 / 43.8 / 41.6 | 2.39 % | 0.795 V | vds_match_mv, string_headroom |
| dv133 | 0.922 mA | 27.0 / 52.7 / 51.0 | 2.55 % | 0.803 V | vds_match_mv, string_headroom, startup_vt (no value: 'timestep too small' at ss_cold) |

The MC variants and the 300-sample runs were not made.

Attempts 11 and 12 come from `JOBS=5 tclsh flow/mismatch_study.tcl 300 built` and `JOBS=4 tclsh flow/mismatch_study.tcl 300 mc6` on the merged design (2026-12-25, schematic). Their breakdown is pair 4.51, MC 1.84 and 1.52, tap 3.14, RF cell 1.18 and rest 1.87 and 1.86 %, with a floor without the pair of 4.25 and 4.13 %. MC of 6 moves the total by less than its standard error and costs 121 uA of supply, so it is not kept. Its nominal run reported tap_offset lost and no fT value at one corner, but it was copied while the operating-point hints were wrong (see Verilog-A model below), so those two findings are not counted; a nominal run with those hints found the operating point at tt without the fallback, but the samples were not checked for it. The rest grew from 1.13 % (attempt 5) to 1.87 %, because the stop output now follows the NMOS diode's chain through its copy of sbot (attempt 10). The steps of 1.25 and 1.33 times were not run with samples: their nominal runs put the pair 44 and 53 mV off the RF cell's Vds at ss_hot against the 25 mV of vds_match_mv, since I1 falls below the cascodes' density (table above). So the row stays out of reach on this design: the pair's term alone (4.51 %) with the floor of 4.25 % gives 6.2 % in power, against the 4.9 % that the row allows with its mean. The design review's expectation of 5.0 to 5.2 % assumed the rest term of the old core.

## Output current over the supply

The first whole-circuit run gave 2.42 % at ss_hot and 2.19 % at ff_hot against the 2 % limit. IB's own rise with the supply was blamed first, but holding IB flat with ideal sources in a scratch run changed ss_hot only from 2.42 to 2.32 %. Feeding the replica loads from a fixed supply instead of vdd took it to 0.61 %, so the main cause is the replica drains following vdd through the short cascodes on vcas. The 2 kOhm loads (attempt 3 of the mismatch) and the regulated core cascode together give 1.90 % at ss_hot, which meets the limit with little margin. The replica cascodes of 2 fingers, which put the pair at the RF cell's Vds, take it to 2.13 % (see replica above).

## Crossings

`make crossings` (2026-12-24, schematic) ran the whole generator at six crossings of process, supply, temperature and passives. At ss with bcs passives at 125 C and 1.08 V (ss_res_bcs) Rref is low and the RF cell runs at 1.93 mA, 95 % of its 12.0 mS peak. The output current then changes 4.9 % over the supply against the specification's 2 %, and bmcore's stop output holds its ratio only to 0.80 V. gm x Rref there is 0.963, inside the corner band. Not fixed; listed as open, since this crossing is outside the sign-off corners and the cure (more headroom for the mirror at 1.08 V, or a lower cell current) touches every row. The string top there is 0.835 V, past the 0.83 V the stop output can follow. The run was repeated on 2026-12-25 after the ceiling lift change (`make crossings`, schematic) and gave the same figures: gm x Rref 0.964 to 1.017 over the crossings, 4.94 % at ss_res_bcs and at most 1.77 % elsewhere. With the stop output held by its loop (`make crossings`, 2026-12-25, schematic) the change at ss_res_bcs is 2.27 %, still above the 2 %, and the stop-to-sbot ratio moves 0.0013 % there. gm x Rref at ss_res_bcs reads 0.954, lower than the 0.964 before, because the stop current no longer falls at 1.08 V and the gate step is no longer short.

## Constant-gm reference for the datasheet comparison

In the first sizing of the plain beta multiplier (PMOS mirror of 16u/1u, four fingers), the wide NMOS xn2 kept only 52 mV of Vds - Vdsat at ss_hot, because the PMOS diode's Vsg of 0.60 V and the 0.19 V across the resistor left it 0.29 V of Vds at 1.08 V. Doubling the PMOS width to 32u/1u in eight fingers (outputs 128u/1u) lowers Vsg to 0.51 V, and xn2 now keeps 0.136 V at ss_hot (`tclsh flow/blocksim.tcl benches/blocks/cgm_compare.sp ss_hot` with a device printout, 2026-12-25, schematic).

## fT at every corner

The sign-off ft bench did not find its operating point at ss_cold. In `signoff sim signoff/paddock.toml ft --corner ss_cold` (2026-12-25, replica and OTA extracted) Newton's method, gmin stepping and source stepping failed, and ngspice's transient operating point was still running after 2.7 minutes, where the tt run took 11 s. The bench named its generator xbias at the top level, so the hints in `benches/nodesets.spice`, which are written for xdut.xbias, never reached it. The bench now places the generator and its loads in a subcircuit instantiated as xdut, and `signoff sim signoff/paddock.toml ft` then finds the operating point directly at all five corners (17.54 to 20.45 GHz, 2026-12-25, replica and OTA extracted). The ft_corners row holds it at every corner.

## Verilog-A model

The first model bench read the replica pair's law from a sweep with both gates at vc and the loads carrying each half's current. That put each cascode at the half's own current, so the pair's drains sat up to 110 mV below where the balanced servo holds them (both cascodes carry I1 there). At -40 C the swept law gave 4.9 % more current difference at the servo's own gate voltages, the model's vc came out 7.7 mV low and its output current 7 % low. The sweep now holds d1 and d2 at the top of the loads, so the loads carry nothing, and holds M2's drain at inj's voltage from the core run at balance.

A plain EKV law with a square exponent and a mobility term fitted the pair's and the RF cell's gm only within 7 to 9 % over -40 to 125 C. A free exponent shared over temperature, with the specific current, threshold and slope factor fitted at each temperature and taken as quadratics in temperature, fits every law within 1.0 to 1.9 % (model bench, 2026-12-25).

Finding vc and inj's voltage by turns (fit, core run at the fitted vc, sweep at the new inj voltage) still moved vc by 7 mV in the third round. The core run now finds the balance itself: a bench source holds vc, and secant steps on d1 - d2 find the point where the loads balance with the real IB and k IB, to within 3 uV of d1 - d2. Started from fixed points at 0.60 and 0.65 V the secant wandered off at ss_cold, where M2 cannot take k IB at 0.65 V and the injection output saturates, so it now starts from the vc that a rough law gives with the design's k and its steps are held to 20 mV.

The transistor side first ran all three supplies in one deck. The operating-point hints are written with the corner's vdd, so at ss_cold and 1.2 V the operating point needed ngspice's transient fallback, which left the RF gate 5.7 mV below its tap and the cell's gm 4 % low, and the comparison read 4.28 %. Each supply now has its own deck with vdd set to it, and the bench fails if any operating point needs the fallback. The worst difference is then 0.80 to 1.02 % over the five corners (`signoff sim signoff/paddock.toml model`, 2026-12-25, replica and OTA extracted).

With the bias_tap's smaller cap the model bench's transistor side read each RF cell's gm 1.2 % low at 100 kHz, as the gm bench does (see bias_tap), and the worst difference rose to 1.73 to 2.27 % (`signoff sim signoff/paddock.toml model`, 2026-12-25, replica and OTA extracted). That side now divides the drain current by the RF gate's own AC voltage, which gives 0.82 to 1.12 % over the five corners in the same run.

With stop now about 0.3 % above sbot, the string's imbalance term in the model turned negative, and PC's current went negative while Newton started from vc = 0, so every model operating point was NaN (`signoff sim signoff/paddock.toml model`, 2026-12-25, replica and OTA extracted). The term now fades where MC carries almost nothing, in the Verilog-A and in the numpy twin alike, and changes PC's current at the operating point by less than 1e-6.

Compared at codes 000 and 111 as well as 011, the model read the output current 6.2 % low and gm x Rref 2.5 % low at ss_hot, 125 C, 1.08 V and code 111, and both high at code 000 (`signoff sim signoff/paddock.toml model --corner ss_hot`, 2026-12-25, before the stop output's repair). The pair's law came from sweeps with both drains at inj's voltage for code 011, while inj falls by about 70 mV from code 000 to code 111 as I1 rises, and the upper device at code 111 ran past the sweep's fitted range. The bench now balances the servo at all three codes and fits the pair's law to those balanced chords as well as to the sweeps, ten times harder than a sweep point, over 40 to 800 uA. On the repaired design at ss_hot that gives 2.36 % on gm and 4.60 % on the output current, against 3.03 % and 7.00 % with the sweeps alone (the same command, 2026-12-25, replica and OTA extracted). The law then misses the sweeps by up to 24 %, but the model uses it only for the chord. The output current's agreement stays above 3 % and is printed as an aim.

At ss, 20 of the 54 operating points of the transistor side needed ngspice's transient fallback, and the bench took 7.7 minutes at ss_hot (`signoff sim signoff/paddock.toml model --corner ss_hot`, 2026-12-25). The cause was ours: a scratch run that tried other operating-point hints had left the gate line's and the cascode line's hints changed in the committed file, and the same hints made the fT bench fall back and run for over 13 minutes at ss_cold in a clean-clone CI run. With the hints back at the generator's own levels 2 points fall back at ss_hot and the bench takes 2.2 minutes there, with the same figures to 0.01 %. That fallback runs 10 us by default, about 6 time constants of the smaller taps at ss_hot, so it now runs 20 us, which gives the same figures to the last digit as 100 us. The nine decks of the transistor side run three at a time.

The gm bench and the trim bench took gm as the drain current per volt of the AC source in series with the RF gate. With the smaller tap the filter node is no AC ground at 100 kHz, and the gate's charging current through R2 and R1 takes about 1.2 % of the source's swing, so gm x Rref read 0.988 at tt instead of 1.001 (`signoff sim signoff/paddock.toml gm --corner tt`, 2026-12-25, replica and OTA extracted). Both benches now take gm against the RF gate's own AC voltage, as the model bench does.

## Power-down mode

- The first run of the mode bench never woke. en came from a B source with `pwl(time, ...)`, which carries its last slope on past the last point, so en rose to kilovolts after the wake edge and the generator stayed in a state no real input gives (`signoff sim signoff/paddock.toml mode --corner tt --schematic`, 2026-12-25). The pwl now ends with a point at 1 s.
- With the power-down devices in, the operating points of the gm, supply and psrr benches at ff_cold, the startup bench at ss_cold and the fT bench at ff_cold and ff_hot were found only through ngspice's transient fallback, where the same benches before the change found them directly (`signoff run signoff/paddock.toml`, 2026-12-25, against `signoff sim` of the same benches at commit 52cf16c). At ff_cold the fallback left tap_offset at 0.153 mV against 0.032 mV, and at ff_cold and ff_hot the fT bench's own `op` failed. Removing any one group of the new devices brought the gm bench back, so the point was marginal rather than wrong. Newton's iteration limit for the operating point is now 400 (`itl1=400` in both configurations' simulator options), and with the schematic OTA every one of those benches finds its point directly again. With the OTA extracted the fT bench's op still failed at ff_cold and ff_hot in the clean-clone CI run at 3853d9e, and its transient fallback cannot start through the bias-Ts' 1 F and 100 H, so ft_corners had no value there. Hints on the nodes that sit near a rail at every corner (pd, su, sdet, sdetn and csen) bring it back to a direct op at every corner (17.45 to 20.26 GHz), and the gm bench's too. Hints on the OTA's inner nodes at their typical levels were tried first and sent gm at ss_cold to the fallback with tap_offset at 2.65 mV, so they were dropped. The supply bench at ff_cold needs the fallback as it did before the change. The transient decks' op at t = 0, with the supply at 0 and every node held by leakage alone, needs the fallback at ss_cold with the OTA extracted, where it was found directly before. No hint and no removed group of the new devices changed that, and the state it finds is the expected all-zero one. startup_core, whose `.ic` holds the core in its zero state, needs the fallback at ss_cold, as before the change.
- `make headroom` skipped seven OTA devices (xbias, xbiascas, xcascode, xload1, xdrive, xsinkcas, xsink), because its netlist reader took the last word of an inline `$` comment as the device's model. It now strips those comments, and its record lists 27 servo-path findings under 50 mV where it listed 8. The new ones are all in the OTA's bias: xbiascas is 76 to 154 mV into triode at ss_hot, tt_hot, ff_hot and ff_hot_lv (19 mV of margin at tt), xbias keeps 14 to 45 mV at nine of the eleven cases and xsink 40 to 48 mV at the cold ones (`make headroom`, 2026-12-25, schematic). The OTA was not changed for them here. They stand in `signoff/pending` under headroom.
- The model bench stopped at ss_hot with "the loads do not move with vc", after the power-down devices moved the balance point a little. The secant had brought the loads within 2.18 uV of balance, just above its 2 uV stop, and the next step of 0.9 uV printed the same error, so the slope came out zero. A zero slope with the error already under 10 uV is now taken as converged, and the bench gives its figures at ss_hot (model_gm 1.475 %, `signoff sim signoff/paddock.toml model --corner ss_hot --schematic`, 2026-12-25).
- The planted fault that the power-down rows were meant to catch, the core's start-up kick gated by en with the wrong sense, cannot pass the normal ramp on this core. Its kick is level-sensitive and is what starts the core in the supply ramp as well, so with xsup's gate on en the core stays at zero after the ramp at tt and ff_cold, and starts only at ss_hot by leakage (`signoff sim signoff/paddock.toml startup` and `mode` at tt, ss_hot and ff_cold on a patched copy, 2026-12-25, schematic). We looked for a slip of the power-down path that fails the wake but not the ramp, and ran each of these on a copy at the five corners with the mode and startup benches (2026-12-25, schematic): 14 hold devices removed one at a time (all but those on rd and pc), rd, pc and ng held at the wrong rail, sdet's hold drawn as an NMOS on en (which holds sdet low with en high), the mirror's pd tied to vss, the OTA's en tied to vdd, the pd inverter's NMOS source on its own output, and the cascode-line kick cut or gated by pd. None stopped the wake while the ramp passed. Every one passed every row of the two benches, or failed pd_iq, pd_rf or sleep_time, or, like the inverter slip and xsup on en, failed the ramp too. One, the pg hold removed, stopped the mode bench at tt on a time step too small at the sleep edge. With en and pd static in both cases, a slip can only tell a wake from a ramp through the sleep state, and that state is the core's and the servo's zero state, which their level-sensitive start-ups leave as they do after a ramp. The planted kick fault (`kick_wrong_sense`) is kept, since wake_alive catches it, and its patch says that the ramp fails under it too. The mirror's pd tied to vss (`tap_pulldown_open`) is planted as well, and sleep_time catches it (2.44 to 3.79 us against 2 us).
