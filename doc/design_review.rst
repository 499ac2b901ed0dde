Design review
=============

The plan was reviewed twice before design work and a third time after the
first cut. Each finding below is the failing case as the reviewers worked it
through, with the fix taken in the circuit and the bench or row that shows
it. Figures of the first two reviews are schematic, from the clean-clone CI
run of 2026-12-24 at commit b17e0c3. Figures of the third name their own run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With D2 on the OTA's non-inverting input the servo was positive
       feedback: vc 5 mV low made the gate line rise and vc fall further.
     - serious
     - D1 drives the non-inverting input, D2 the inverting input
       (``paddock_bias``). The loop bench prints the sign of the
       low-frequency loop gain.
     - row ``loop_sign`` (every corner), ``phase_margin``
   * - F2
     - A second stable state at high current: with vc high both replica
       stacks reach triode, dI collapses and the error asks for more
       current.
     - serious
     - k*IB enters at the node between M2 and its cascode; a PC current
       ceiling near 52 IB and a D1 guard that lifts the gate line while
       D1 is below vcas - Vt (both in ``ota``).
     - rows ``startup_gnd`` (gate line released from vss), ``startup_vt``,
       every corner
   * - F3
     - With the injection at D2 the injection PMOS left saturation and the
       error changed sign near Vt, so a start-up released on a vc
       threshold settled at 16 to 34 uA per output.
     - serious
     - Injection at the M2 node; the start-up sink is released on the
       current of a one-finger copy of M1 at its own gate, not on vc.
     - row ``startup_vt`` (release from vc at 0.45 V), every corner
   * - F4
     - vcas late left D1 = D2 = vdd, the OTA ran to a rail and the
       arrival of vcas threw the loop into the state of F2.
     - serious
     - The ceiling and the D1 guard hold the loop out of that state. No
       separate vcas detector was needed, because both vcas cases return
       to the normal current at every corner.
     - rows ``startup_late``, ``startup_early``, every corner
   * - F5
     - Nothing could centre the typical row: gm x Rref = 1 + eps for any
       string and ratio.
     - serious
     - The replica gates tap the string at a fraction f of its whole;
       Rref = RS/(6k) is measured on a second instance. f = 0.91 was set
       once from the typical run (eps is about -9 %).
     - row ``gm_typical``
   * - F6
     - Supply rejection was 40 dB short, because the loop gain at 1 MHz is
       only about 3.
     - serious
     - OTA output stage and Miller capacitor on vdd; bias_tap pole near
       1.6 us (50 kOhm and 32 pF).
     - row ``psrr``, every corner
   * - F7
     - The mismatch row cannot be met as planned: the 1/12 bias_tap diode
       alone takes about 13 % at 3 sigma.
     - serious
     - Replica pair and MC built from single-finger instances. The row
       stays pending with its figure and the attempts in Design failures.
     - row ``gm_mismatch`` (pending); ``make mismatch-study`` gives the
       bias_tap diodes alone 3.16 % sigma (9.5 % at 3 sigma) over 300
       samples (2026-12-25, schematic)
   * - F8
     - The corner budget had the chord error's sign and size wrong and
       missed the replica's Vds split.
     - moderate
     - Injection at the M2 node gives both replicas one Vds. dV came out at
       106 mV (ss_cold) to 206 mV (ff_hot), 143 mV at tt, wider than the
       planned 150 to 180 mV (block deck ``gate_step`` at the five
       corners, 2026-12-24, schematic), and the gm rows still hold.
     - row ``gm_corners``
   * - F9
     - 60 degrees at typical became 52 to 53 at the hot corners.
     - moderate
     - The OTA's Miller capacitor sets the crossover: 3.25 MHz at tt,
       2.15 to 4.18 MHz over the corners, with a margin by loop break of
       81.5 degrees or more at every corner (clean-clone CI run of
       2026-12-24, schematic).
     - row ``phase_margin``
   * - F10
     - The trim had no room at wcs.
     - moderate
     - k = 30 * (0.88 + 0.04 * code), default 011.
     - rows ``trim_code0`` and ``trim_code7`` (typical)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one series resistor, a filter capacitor on the RF gate side
       shorts the 2.4 GHz input, and a gm bench with its source in series
       with the gate cannot see it.
     - serious
     - bias_tap is diode, R1 (50 kOhm), 32 pF to vss, R2 (20 kOhm), RF
       gate. A bench drives the gate from 50 Ohm through 5 pF with the
       tap in place.
     - row ``rf_2g4`` (gain at 2.4 GHz over gm at 100 kHz, at least 0.8),
       every corner
   * - R2
     - No start-up case began in the zero-current states with the supply
       settled, where a miswired start-up branch would go unseen.
     - serious
     - Cases that release the core from its zero state and the gate line
       from vdd with the supply settled. The planted start-up fault
       leaves the core at zero in the 10 us ramp as well.
     - rows ``startup_core``, ``startup_high``, every corner; fault
       ``startup_open``

Third review
------------

The third review looked at the first cut's plan for a larger gate step
against mismatch, and at what the layout would do to the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - A larger gate step needs a larger injection, since the servo holds
       k IB at the chord gm times dV. Carried by IB, a 240 mV step would
       take the supply current to about 1 mA with MC of 4 fingers and past
       the 1.2 mA limit with 8.
     - serious
     - The step grows with the inner string and k (more bank fingers a
       unit), and IB stays. MC of 8 fingers is not tried.
     - ``make mismatch-study`` (2026-12-25, schematic): supply current at
       tt 0.898 mA as built, 0.938 mA with a third more step, 0.985 mA
       with two thirds more, 1.020 mA with MC of 6 fingers; row ``iq``
   * - R4
     - The mismatch budget shrank MC's term with the step, but MC's error
       does not depend on dV, and a 30-sample mean wanders by about 0.9 %.
       With the mean of 0.997 the row needs a sigma of at most 4.9 % (an
       earlier reading said 4.2 %), and MC, the tap and the RF cell alone
       leave about 4.6 %.
     - serious
     - MC and the pair are budgeted apart and the row is expected to stay
       out of reach. Each variant is judged on 300 samples with the group
       breakdown.
     - ``make mismatch-study`` (2026-12-25, schematic): 5.79 +/- 0.24 % as
       built over 300 samples, 5.05 % at best with a larger step, which
       lost the stop output's headroom and ``iout_supply`` with the earlier
       stop output, and 4.0 % left by a perfect pair; row ``gm_mismatch``
       stays open
   * - R5
     - A larger step lifts the top of the gate string (vc + 0.55 dV) past
       the 0.83 V up to which bmcore's stop output holds its ratio at
       ss_hot and 1.08 V. The step then shrinks at low supply and the
       output current's supply change grows to about 2.4 %.
     - serious
     - The stop output is one wide PMOS in weak inversion, held by a small
       loop to a copy of sbot at its own Vsd, so it keeps its ratio with one
       saturation voltage of headroom. A row holds the stop-to-sbot ratio
       over the supply at every corner, in place of the earlier row on the
       string top's headroom.
     - row ``stop_ratio_supply``: at most 0.023 % over the corners, and
       ``iout_supply``: 1.65 % at ss_hot (``signoff sim
       signoff/paddock.toml supply``, 2026-12-25, replica and OTA
       extracted)
   * - R6
     - At 1.5 mA the untrimmed demand at ss_hot is 91 % of the cell's
       12.0 mS peak, so the +12 % code on a wcs die asks more than the
       peak and no row sees it, because the trim bench runs at typical.
     - serious
     - The cell stays at 1.25 mA, and the two highest codes are run at
       ss_hot.
     - rows ``trim_step6_ss_hot`` and ``trim_step7_ss_hot``: steps of
       0.0334 and 0.0306 against at least 0.02 (same run)
   * - R7
     - The extracted netlist is flat, so the reference string that the
       fixture took from inside the replica's subcircuit would vanish and
       every bench that measures Rref would fail to elaborate.
     - serious
     - The reference string is written out in the bench fixture, unit for
       unit like the drawn string, and the drawn string has no bends.
     - ``signoff run signoff/replica.toml`` (2026-12-25): DRC clean, LVS
       match, and gm x Rref 0.985 to 1.017 over the corners on the
       extracted replica

Repairs after the first cut
---------------------------

The review of the first cut also asked for the repairs below. Each names
the run or row that shows it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Item
     - What was found and done
     - Run or row
   * - Nominal gm
     - The 18 mS of the specification is beyond the cascoded RF cell. The
       cell stays at 1.25 mA and gives 10.95 mS at typical.
     - pending row ``nominal_gm``, with the peak of the cell at each corner
       from the block deck ``rfcell_peak``
   * - gm x Rref at ss_cold
     - The 0.978 came from ngspice's transient fallback, which ended
       before the bias_tap filters had settled, so the RF gates sat 5 mV
       low. The servo's state was the same and no device was near its
       knee. Nodesets near the normal state give 1.013, on the trend of the
       other cold corners.
     - block deck ``op_states`` at ss_cold, and row ``gm_corners``
   * - Operating points
     - With the nodesets no bench falls back to the transient operating
       point at ss_cold, nor do the mismatch samples at tt, and the
       operating point agrees with the 10 us ramp's end to 2e-5.
     - the 94 runs of ``signoff run signoff/paddock.toml`` (2026-12-25,
       replica and OTA extracted), in Design failures, Operating point at
       ss_cold
   * - Start-up waveform
     - The spikes were real: the PC ceiling's lift device made the ceiling
       fire in bursts at 13 to 26 MHz while the supply passed 0.73 to
       0.81 V. A long, weak lift (0.3/8 um) makes the ceiling a linear
       clamp. One overshoot per corner remains, below the final current.
     - ``make plots`` (start-up image), rows ``startup_time`` and
       ``startup_alive``
   * - Crossings
     - gm x Rref holds 0.964 to 1.017. The output current's supply change
       misses at ss with bcs passives at 125 C and 1.08 V (4.9 %).
     - ``make crossings``, pending row ``crossings``
   * - OTA block bench
     - The bench takes its bias from the OTA's own core. Its falling slew
       step still runs into the PC ceiling at four corners.
     - ``make blocks``, pending row ``ota_block_bench``

Review of the drawn core
------------------------

After the drawn core, the model and the datasheet, three reviewers read the
design as built: the circuit and its benches at the slow and hot corners,
the layout and its extraction, and the figures. They found that every row
passed while several devices sat in triode. Figures below name their run;
"schematic" runs simulate every block from its netlist, the others run the
replica and OTA extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - bmcore's stop cascode was 77 mV into triode at ss_hot and 152 mV at
       ss with bcs passives, 125 C and 1.08 V, so the stop current fell
       against sbot at low supply. The string_headroom row read 0.31 V and
       passed all the same.
     - serious
     - One wide PMOS in weak inversion drives the string top, and a small
       loop holds a twin of it, at the stop voltage, to a copy of sbot's
       current. The stop-to-sbot ratio moves at most 0.023 % over 1.08 to
       1.32 V at the five corners (``signoff sim signoff/paddock.toml
       supply``, 2026-12-25). string_headroom is gone.
     - row ``stop_ratio_supply``, every corner; ``make headroom``;
       ``make crossings``
   * - H2
     - The replica cascodes carried about 23 uA a finger against the RF
       cascode's 52 uA, so the pair sat 37 to 72 mV above the RF cell's
       Vds.
     - serious
     - Cascodes of 2 fingers. The pair now sits within 0.7 to 16.8 mV of
       the RF cell (gm bench at the five corners, 2026-12-25). The string
       was re-centred at the same total (f = 0.933). The supply change is
       1.87 % at ss_hot, so the cascodes' DIBL still passes the loads' rise
       to the pair; it meets the specification's 2 % but not the plan's
       1.5 % budget.
     - row ``vds_match_mv``, every corner; ``iout_supply``
   * - H3
     - The mirror's cascodes were 20 mV into triode at ss_hot and 113 mV at
       the ss/bcs crossing, with the cascode bias device in triode too.
     - serious
     - No cascodes. PC and the outputs are 10 um fingers at 0.5 um with
       every drain near vc. Each keeps at least 0.18 V of Vds - Vdsat at
       the corners and crossings (``make headroom``, 2026-12-25,
       schematic). The PC ceiling's sense device follows PC.
     - ``make headroom``; rows ``psrr``, ``iout_supply``
   * - H4
     - Start-up was taken on the tap's input, while the RF cell settles
       7 to 8 us later through the tap's filter (19.1 us at ss_hot against
       20 us).
     - serious
     - The locked row now takes t95 on each RF cell's drain current, and
       the smaller tap brings it to 16.9 us at ss_hot. Each output's figure
       has its own measure name, so a failed measure stops the run.
     - row ``startup_time``, every corner
   * - H5
     - The OTA block bench's falling step ran into the PC ceiling and
       measured the clamp.
     - moderate
     - Steps inside the gate line's range and the ceiling's level against
       IB are added (58 to 71 IB, 0.40 to 0.53 V below vdd, ``make
       blocks``, 2026-12-25, schematic). The full step stays a listed
       miss.
     - ``make blocks``; pending row ``ota_block_bench``
   * - H6
     - Nothing checked the common-centroid order, since LVS merges
       parallel fingers.
     - serious
     - Not built yet. The placement check comes with the drawing of the
       remaining blocks.
     - pending row ``placement_check``
   * - H7
     - Our rule script passed a file whose layers it could not find,
       flagged a short wide pad on a long edge, and ignored PWell:block.
     - moderate
     - It fails on a file that is not GDS or shows no Activ or Metal1,
       takes the run beside the wide part only, and leaves PWell:block out
       of the p-well.
     - ``tests/test_rules.py`` cases with known answers
   * - H8
     - The model was compared at code 011 only, and read gm·Rref 2.5 %
       and the output current 6.2 % low at ss_hot and code 111.
     - serious
     - The bench compares codes 000, 011 and 111 at every point and fits
       the pair's law to the servo's balanced points at all three. The gm
       figure is within 3 %; the output current is printed against the
       same 3 % as an aim.
     - row ``model_trim``, stretch row ``model_iout``
   * - H9
     - The mismatch record claimed 4.2 % of sigma was needed; with the mean
       of 0.997 the row needs 4.9 %.
     - serious
     - Reopened on the repaired design with the 300-sample study; the
       figures and attempts are in Design failures.
     - ``make mismatch-study``; pending row ``gm_mismatch``
   * - H10
     - Each tap held 21,300 um2 of MIM.
     - moderate
     - R1 of 20 rppd strips of 0.5 x 50 um (510 kOhm) and two 30 x 30 um
       MIM units (2.71 pF). The footprint is 3,273 um2 a tap from the
       kit's generators. R1 makes its 4kTR noise in ``.noise`` and moves
       the RF gate by 0.04 mV at most.
     - row ``tap_offset``; block deck ``tap_noise``; ``make tap-area``
   * - H11
     - The datasheet's labels came from a typed table, and the plain peer
       had only a 1 um core.
     - moderate
     - Labels come from each record's netlist column and the blocks that
       its configuration draws. The peer has a second core at 0.13 um.
     - ``tests/test_datasheet.py``; ``make compare``
   * - H12
     - The replica's loads and string ends and the OTA's loads have no
       dummies.
     - moderate
     - Not built yet. Comes with the drawing of the remaining blocks.
     - pending row ``placement_check``

Review of the third revision
----------------------------

The plan for these repairs was read once more, by hand calculation from the
records and the kit's model files, for what breaks at the worst corner and
against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - Twice the step with MC of 8 would need about 1.24 mA at typical.
     - serious
     - MC of 6 at most and a 1.12 mA budget; each study variant reports
       its supply current (0.866 mA as built, schematic).
     - row ``iq``; ``make mismatch-study``
   * - R9
     - The pair's term fits a² + b²/s² with a = 2.14 %, so no step reaches
       4.4 %.
     - serious
     - Expected figures stated in Design failures; the row stays pending
       with its best figures.
     - ``make mismatch-study``
   * - R10
     - At a larger step I1 falls, so no fixed cascode matches the RF
       cell's Vds.
     - serious
     - 2-finger cascodes at today's step. The step variants of 1.25 and
       1.33 times lose vds_match_mv (44 and 53 mV at ss_hot, 0-sample runs
       of the study, 2026-12-25).
     - row ``vds_match_mv``
   * - R11
     - A weak-inversion stop output at twice the step loses its current at
       the crossing.
     - serious
     - The stop output is held by a loop, and the row is the stop-to-sbot
       ratio over the supply.
     - row ``stop_ratio_supply``; ``make crossings``
   * - R12
     - An rhigh R1 spreads R·C by 3 times over the corners.
     - serious
     - R1 of rppd. R1·C is 1.14 us (ff_hot) to 1.71 us (ss_hot), with
       psrr at least 36.4 dB and RF t95 at most 16.9 us.
     - rows ``psrr``, ``startup_time``
   * - R13
     - A power-down pull-down on the filter node or on the RF gate leaks
       across R1 with en high. About 8 nA at ff_hot from a 0.3/4 um device
       moves the RF gate 2.5 mV, 1.7 % of its current.
     - serious
     - The pull-downs sit on the tap inputs, one in the mirror at each
       output, so their leakage flows into the tap diodes. tap_offset
       stays at most 0.040 mV, the RF cells draw at most 0.30 uA with en
       low (ff_hot) and fall below 1 % within 1.26 us of en falling
       (ss_hot) (clean-clone CI run at 688d171, 2026-12-25, schematic
       with the replica and OTA extracted).
     - rows ``tap_offset``, ``pd_rf``, ``sleep_time``; fault
       ``tap_pulldown_open``

Review of the repaired design
-----------------------------

After the headroom repairs, three reviewers read the design as built, each
for one concern: the circuit at the slow corners, the crossings, the trim
codes and below the supply range; the drawn views and what drawing the rest
will cost; and the figures and the matching budget. Figures in the Fix
column are from single-bench ``signoff sim signoff/paddock.toml BENCH
--schematic`` runs of 2026-12-25 on the current circuit unless another run
is named; the datasheet gives the clean-clone figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The mismatch record dismissed the larger gate steps on figures from
       the core before the stop loop. Our own 300-sample runs of centred
       larger steps then gave 5.46 and 5.42 %, still above the 4.9 % that
       the row needs, and lost iout_supply, vds_match_mv and supply current.
     - serious
     - The row stays recorded out of reach. The design takes the longest
       string that keeps the trim clear of the gm peak (1.2 times, see J2)
       with 1.5 um cascode fingers. Every variant of the study is an
       attempt in Design failures, Mismatch of gm x Rref.
     - ``make mismatch-study``; row ``gm_mismatch`` with its pending
       figures
   * - J2
     - A die with wcs passives is trimmed up, and at ss_hot code 111 asked
       93 % of the RF cell's 12.0 mS peak. The output current then changed
       2.26 to 3.17 % over the supply at codes 101 to 111, while the trim
       rows ran at tt only.
     - serious
     - The gate string is 1.2 times longer, so the cell runs at 9.06 mS
       and 0.92 mA at tt, and code 111 at ss_hot asks 78 % of the peak.
       trim_supply reads 1.20 to 1.82 % over the five corners.
       ``make headroom`` runs at codes 000, 011 and 111 and lists its
       findings under headroom in ``signoff/pending``.
     - row ``trim_supply``, every corner; ``make headroom``
   * - J3
     - Below the supply range the RF current rose to 1.6 to 1.8 times its
       1.08 V value.
     - serious
     - Two causes, both fixed. The D1 guard conducted backwards once the
       first stage's output fell below vcas - Vt (near 1 V of supply); a
       diode in series blocks that. Then the stop output runs out of Vsd
       and the step collapses; a clamp in bmcore compares the stop
       output's twin with its gate and takes the servo's demand down with
       the headroom. low_supply_peak reads 1.001 to 1.009 at the five
       corners and 1.0002 at the ss/bcs crossing.
     - row ``low_supply_peak``, every corner; fault
       ``clamp_footer_wrong_sense``
   * - J4
     - The psrr bench keeps vcas and the RF drains quiet. With the drains
       on vdd the figure is lower, and with vcas on a divider from vdd it
       falls to a few dB.
     - moderate
     - The ports table and the datasheet state that vcas must be quiet and
       that the RF drains sit on their own supply. With the drains on vdd
       the rejection is 24.4 to 27.8 dB, ripple on vcas alone is rejected
       by only 2.9 to 4.5 dB, and a vcas divided from vdd gives 2.8 to
       4.3 dB. All three are stretch rows, unmet where below 26 dB.
     - stretch rows ``psrr_drain``, ``vcas_rejection``,
       ``psrr_vcas_divider``
   * - J5
     - No bench opened the stop loop.
     - moderate
     - A loop break at the gates of the stop output and its twin, by
       double injection, gives 62.2 to 71.0 deg at 2.0 to 3.3 MHz.
     - rows ``stop_loop_pm`` and ``stop_loop_sign``, every corner
   * - J6
     - bmcore cannot be drawn in the old core budget at the packing the
       drawn blocks reached.
     - serious
     - The budgets are now 35,000 um2 for bmcore, 4,000 for the mirror and
       70,000 for the core. The study's estimate puts bmcore at about
       34,400 um2 before the clamp. The drawn areas come with the drawing
       of the remaining blocks.
     - pending rows of the undrawn blocks and the area
   * - J7
     - Per-finger extraction slows the whole-generator benches 2.4 to 3.2
       times.
     - moderate
     - Comes with the drawing of the remaining blocks, where the
       clean-clone CI time is measured.
     - the clean-clone CI time
   * - J8
     - The model was compared only at the points it was fitted to, and
       the bench counted fallback operating points instead of failing.
     - serious
     - The bench compares at 0 and 85 C, 1.14 and 1.26 V and codes 001
       and 110, which no fit sees, and solves every fallback point again
       from a neighbour's solution. model_heldout reads 0.56 to 2.21 %
       (``make model-trim`` of 2026-12-25). The model tables name a process
       once where its corners agree.
     - row ``model_heldout``, every corner
   * - J9
     - The pending list cited old figures and named neither the area nor
       the undrawn blocks.
     - moderate
     - One pending row for each undrawn block and one for the area, with
       today's figures.
     - ``signoff/pending``

Review of the fourth revision
-----------------------------

One more reviewer read the plan for those fixes, by hand calculation and
short schematic runs, for what breaks at the worst corner, at mode changes
and against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A supply-good detector would have to fall above about 0.91 V and
       rise below 1.08 V at every corner, while thresholds built on device
       thresholds spread from 0.59 to 0.95 V.
     - serious
     - No detector. The clamp senses the cause, the stop output's own
       headroom, against a PMOS gate voltage, so its threshold follows the
       corner. At the ss/bcs crossing, where the stop output has least
       room, it lowers the RF current at 1.08 V by 0.4 % and gm x Rref by
       0.2 %, with its sink's leakage (gm deck at that crossing, with and
       without the clamp).
     - row ``low_supply_peak``; the crossing run above
   * - K2
     - A DC sweep starts from its last point, so a hold with hysteresis
       shows one threshold only.
     - serious
     - The row takes the worst of a sweep up, a sweep down and a 100 us
       ramp down to 0.5 V and back. The clamp has no hysteresis, and the
       ramp reads at most 0.004 above the sweeps, on the schematic and
       in the clean-clone run.
     - row ``low_supply_peak``
   * - K3
     - Larger steps lose vds_match_mv, iout_supply and supply current, and
       one-finger cascodes hold the RF density only at some corners.
     - serious
     - The step grows by the string's length at the same k, so I1 and the
       supply current fall with it (0.71 mA at tt), and 1.5 um cascode
       fingers keep vds_match_mv at 23.0 mV at ss_hot.
     - rows ``vds_match_mv``, ``iout_supply``, ``iq``
   * - K4
     - The bank grows with k, so a larger k puts bmcore over its budget.
     - serious
     - k stays at 30. The study prints each variant's area estimate
       against the budgets.
     - ``make mismatch-study``; drawn areas later
   * - K5
     - vcas is fixed, so the cell gets no more Vds, and dropping code 111
       fails trim_code7. Code 111 must stay near 82 % of the peak at
       ss_hot.
     - serious
     - The lower nominal current (J2): 78 % of the peak at code 111 at
       ss_hot, trim_code7 1.172 and fT at ss_hot 14.7 GHz.
     - rows ``trim_supply``, ``trim_code7``, ``ft_corners``
