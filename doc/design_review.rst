Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row is a failing case that they worked through by hand, with its fix and the run that now covers it. Rows 14 and 15 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M2's bulk is the substrate, so the Widlar voltage is VT ln 8 (53.8 mV at 27 C), not n VT ln 8. With R1 sized for the latter the output lands 14 to 16 % low, outside the trim range, with about 450 ppm/C left.
     - serious
     - R1 is 31 units (28 in the first cut) and every weight is written without n.
     - ``trim`` at every corner (untrimmed_pct), ``tc``
   * - 2
     - A plain Widlar diode leaves saturation at fast_hot (Vds1 of 55 to 110 mV), so I_P rises 2 to 10 % at 125 C only.
     - serious
     - M1's drain drives a narrow long follower MF whose source is ng, so Vds1 = Vgs1 + VgsF.
     - ``tc`` prints vds1_min_mv at every corner
   * - 3
     - A start-up residual of 0.1 uA into the core adds about 67 ppm/C at the hot end.
     - serious
     - The injection device MI is cut by a gate that rises to the supply once the core runs, and it injects into d1, where a residual only scales I_P by 1/ln 8 of its share.
     - ``startup_residual`` at every corner and both temperature ends
   * - 4
     - The trim range was read the wrong way round. A part reading 9 % low at code 16 needs code 30.7.
     - serious
     - The default code is 14. The procedure fails when no code from 1 to 30 reaches 0.5 %.
     - ``trim`` (trim_range, function_corners), trim procedure tests with codes at both ends
   * - 5
     - The kit's Vth spread moves the output by 6 to 8 % through M5 alone, and mismatch adds on a corner.
     - serious
     - M5 is sized for the margins of row 6, and the untrimmed spread is measured at every corner and in the mismatch samples.
     - ``trim`` (untrimmed_pct) at every corner and in 20 samples
   * - 6
     - The NTAT generator runs out of gate voltage at fast_hot, so M5 leaves saturation and I_N runs 20 % high.
     - serious
     - M5 is 8/2 um in weak inversion, the follower M6 is short and narrow, and a PTAT floor sink sits on x.
     - ``tc`` prints vgs5_min_mv and vds5_min_mv at every corner
   * - 7
     - The NTAT loop loses phase margin when hot, because gm5 rises with the PTAT bias while gm6 falls with I_N.
     - serious
     - The PTAT floor keeps gm6 up and the dominant capacitor on d5 is sized at fast_hot.
     - ``ntat_loop`` at every corner
   * - 8
     - M2's drain follows the supply through one PMOS diode, and its DIBL alone would give about 43 mV/V.
     - serious
     - An NMOS cascode MC on M2's drain, with its gate on d1.
     - ``line`` at every corner
   * - 9
     - The buffer bandwidth was three times the stated figure, so the phase margin sits close to the limit at a corner.
     - minor
     - The budget is 65 deg at tt.
     - ``buffer`` at every corner
   * - 10
     - The trimmed-error budget left out the buffer offset, which does not scale with the code.
     - minor
     - Offset under 2.5 mV at 3 sigma, error budget 0.45 %.
     - ``trim`` in 20 mismatch samples
   * - 11
     - A code change across a group boundary passes through other codes for the skew of the trim logic.
     - minor
     - The trim pins are static in operation.
     - none needed
   * - 12
     - The noise budget named the smallest source as the floor.
     - minor
     - The budget is written source by source, and the stretch row is expected to be unmet.
     - ``noise`` (stretch)
   * - 13
     - Twenty mismatch samples as transients would take about three core-hours.
     - minor
     - The trim and mismatch benches solve operating points, and transients run only for start-up and supply current.
     - the CI run's own time
   * - 14
     - The level-shifted Widlar diode is a two-pole loop (M1, the follower, ng) that no row checked, so the core could ring.
     - serious
     - A dominant-pole capacitor on d1, counted in the start-up time, and a loop-gain bench on this loop.
     - ``ptat_loop`` at every corner, at least 55 deg
   * - 15
     - With trim_en low during the supply ramp, a trimmed part settles at its untrimmed value and steps only when trim_en rises, so a start-up bench held at code 14 passes while the part is 8 % off.
     - serious
     - trim_en low is the measurement mode only. In operation trim_en is high and the trim pins are valid through the ramp.
     - ``startup`` runs with trim_en high at codes 1, 14 and 30

Review of the first cut at the crossings
----------------------------------------

The first cut that met its rows at tt, slow_cold and fast_hot was then run, unchanged, at corners outside its own three: sf and fs at 27 C, ss at 125 C with bcs passives at both supply ends, and ff at 1.08 V with wcs passives at both temperature ends. The later rows come from a reading of the plans for the layout, the model, the flow and the datasheet against the specification and the lock. Each row gives what the design does now and the run that covers it. Figures in the fix column are from ``signoff sim`` on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The untrimmed spread exceeds the trim range. With ss and bcs passives at 27 C the output read +10.7 % at 1.08 V and +11.8 % at 1.32 V, so the procedure refused, and ff with wcs passives read -9.7 % with one code spare. Resistor corners move the output by about 3 % at ss, because Vgs5 follows its bias current.
     - serious
     - The ladder steps by a constant 0.79 % (1.0079 a code, 1.266 from code 0 to code 30), the Widlar pair is four times larger for a mismatch of 0.39 % (1 sigma, 40 seeds at tt in a scratch run), and the ladder base puts the spread's centre near code 15.5. The spread of the five corners at both supply ends is a ratio of 1.234.
     - ``trim`` (trim_range, untrimmed_spread) in 20 samples at all five corners and both supply ends
   * - 17
     - Line regulation fails slow and hot: 32.5 mV/V at ss and 125 C with wcs passives and 43.2 mV/V with bcs passives, with the output rising 2.3 mV in the first 30 mV above 1.08 V.
     - serious
     - The mirror unit is two 16 um fingers at 16 um for a lower saturation voltage, and the start-up pull-down no longer fights the sense copy. The worst case is 27.46 mV/V at slow_hot_fastres in the CI run on a fresh clone of df779eb. At that corner, 1.08 V and code 30 the summing copies have 0.33 V across them.
     - ``line`` at codes 1, 14 and 30 at every corner, on the extracted blocks
   * - 18
     - Drift sits on its limit at ff with slow resistors: 196 ppm/C at 1.08 V, with Vgs5 down to 39 mV at 125 C.
     - serious
     - M5 is 8/2 um and the floor sink 10/4 um, which keeps Vgs5 at 81.8 mV or more (fast_hot_lowsupply_slowres, 125 C). Drift is 31.0 to 112.3 ppm/C over the five corners in the CI run on a fresh clone of df779eb.
     - ``tc`` at every corner, on the extracted blocks
   * - 19
     - The start-up output follows the supply ramp to 130 to 140 % of its final value and then falls to 42 to 70 % of it, and the start-up row passes on time alone.
     - serious
     - A PMOS holds the buffer's first stage at vdd until the start-up releases s, and a second injector starts the NTAT core. The settling time is at most 15.8 us (slow_cold, -40 C, 1.32 V, CI run on a fresh clone of 3ab0689). The output still rises with the ramp and falls back before its final rise (rows 47 and the pending list).
     - ``startup_excursion`` and ``startup`` at every corner, both temperature ends and both supply ends
   * - 20
     - The mismatch rows ran at tt alone while the README said "at each corner".
     - minor
     - The range and the spread run in samples at every corner, and the README says where each mismatch figure is run.
     - ``trim`` (trim_range, untrimmed_spread)
   * - 21
     - Line was measured at code 14 only.
     - minor
     - The line bench measures codes 1, 14 and 30 and prints the worst.
     - ``line``
   * - 22
     - Supply current rises 35 % slow and hot (32.3 uA at ss, 125 C with bcs passives against 23.9 uA at tt), and the row holds at tt only.
     - minor
     - The supply current is printed at every corner for the datasheet, and the row stays at tt.
     - ``idd`` at every corner
   * - 23
     - The worst spread case, ss with bcs passives at 1.32 V, was never run in CI.
     - serious
     - The range and the spread run at both supply ends of every corner.
     - ``trim`` (trim_range, untrimmed_spread)
   * - 24
     - Slow and cold ran at one supply: start-up at ss, -40 C and 1.32 V and line at ss, -40 C with bcs passives were in no run.
     - serious
     - Start-up runs at both supply ends of every corner, and ss at -40 C with bcs passives is one of the crossings.
     - ``startup``, ``make crossings``
   * - 25
     - The flow's slack cannot fail, because trim_decode has no clock and a flow that times nothing reports no negative slack.
     - serious
     - The flow bench fails unless every select output is timed from the trim pins at both corners.
     - ``flow`` (flow_setup_slack, flow_hold_slack), flow tests
   * - 26
     - A signoff block configuration was proposed for the flow.
     - not adopted
     - The logic gets no configuration of kind block. The flow's report reader is the project's own measurement, with tests.
     - flow tests
   * - 27
     - A schematic-only fault stops moving anything once its block is drawn, because the models configuration simulates the extracted block.
     - serious
     - The start-up fault patches the layout script as well as the schematic.
     - every ``[[fault]]`` in ``signoff run``
   * - 28
     - A new ladder law breaks the trim prediction: with constant 0.8 % steps, code 30 sits 13.6 % above code 14, not 10.9 %.
     - minor
     - The trim procedure and its tests take the ratios from ``trim/ladder_taps.tcl``, which the ladder's generator writes from the lengths it draws.
     - trim tests, ``trim``
   * - 29
     - A full 0.8 % step leaves little trim margin: half a step, the buffer offset and the ratio error come to 0.48 % against 0.5 %.
     - minor
     - The step is 0.79 %, with 0.794 % at the group boundaries at fast_hot from switch leakage. The trim error over 20 samples reads 0.38 to 0.40 % at the corners.
     - trim_mismatch, trim_step, trim_range
   * - 30
     - Out of reach needs analysis as well as attempts.
     - minor
     - A row left unmet carries its analysis and three recorded attempts in these notes.
     - ``signoff/pending``
   * - 31
     - The overshoot measurement had no tests.
     - minor
     - ``::measure::excursion`` has a known-answer waveform, unequal overshoot and dip in both orders and a garbled waveform among its tests.
     - ``tests/test_dynamic.tcl``

Review of the revised plan
--------------------------

After the ladder law, the start-up and the sizes changed, the revised plan was reviewed against the specification by a reviewer who saw only those two documents. The reviewer checked device facts against the kit's models with single-device ngspice runs and ran no circuit simulation, so several of the circuit figures below are estimates built from single devices. The response column gives what the circuit simulations of the design show.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Finding
     - Severity
     - Response
     - Covered by
   * - 32
     - The trim range may not cover the spread. From single-device solutions the reviewer estimated a spread of 1.25 at 27 C over the MOS and resistor corners, and 1.30 to 1.32 with 3 sigma and the supply ends, against 1.266 from code 0 to code 30.
     - serious
     - The whole-circuit operating points give a nominal spread of 1.234 over the five corners at both supply ends, and the 20-sample trim runs leave at least 1 code at either end at every corner. The fewest spare codes, exactly 1, are left at fast_hot_lowsupply_slowres at 1.08 V in the CI run on a fresh clone of df779eb. With the 0.39 % sigma of 40 tt samples, 1.234 x 1.0117^2 = 1.263 needs the range almost in full, so the design sits at the edge that the 0.8 % step allows.
     - ``trim`` (trim_range) in 20 samples at every corner and both supply ends
   * - 33
     - The local loop through d1, the follower and ng could have almost no phase margin if ng's gate capacitance is a second pole (a two-node estimate gave 12 to 17 deg).
     - serious
     - The loop-gain bench breaks the follower's gate and so takes in this loop and the mirror loop together. It gives 67.8 to 74.2 deg over the five corners on the schematic and 71.2 deg at tt with the PTAT core extracted, and no ringing shows in the start-up transients.
     - ``ptat_loop`` at every corner
   * - 34
     - Holding the buffer's first stage at vdd adds dead time to start-up, and 8 pF of Miller capacitance would break 20 us.
     - serious
     - The Miller capacitor is 45 by 45 um (about 3 pF). The start-up row with the hold in place reads 15.8 us at worst (slow_cold, -40 C, 1.32 V) over the five corners and both temperature and supply ends (CI run on a fresh clone of 3ab0689).
     - ``startup`` at every corner
   * - 35
     - The 0.8 % step has about 2.7 sigma of margin against the mismatch of the cut segments.
     - serious if judged in samples
     - The step row is held at the nominal corners, as the lock sets it, where it reads 0.789 to 0.794 %. Mismatch of the segments enters the trimmed error, which the 20-sample trim runs hold at 0.5 %.
     - ``ladder`` (trim_step), ``trim`` (trim_mismatch)
   * - 36
     - The Widlar pair runs in moderate inversion, so I_P is 13 to 17 % above VT ln N / R1 and curves with temperature.
     - minor
     - R1 and R2 are set from whole-circuit simulation (R2 for the least drift at tt), not from VT ln N / R1. Drift reads 31.0 to 112.3 ppm/C over the five corners in the CI run on a fresh clone of df779eb.
     - ``tc`` at every corner
   * - 37
     - Several budget figures were not recomputed for the new ladder (tap 14 at 131.3 units, the top at 150.1 units, 0.32 V of headroom at code 1, a worst quantisation of 0.394 %).
     - minor
     - The datasheet takes its figures from the runs. The trim procedure refuses a reading whose predicted error exceeds 0.5 %, and the trimmed error measured over 20 samples at every corner is 0.37 to 0.40 %.
     - ``trim``
   * - 38
     - M5 rather than the Widlar pair may dominate the mismatch (0.27 % from M5 estimated from the kit's A_vt).
     - minor
     - In 40-seed runs at tt, quadrupling the Widlar pair took the sigma from 0.41 % to 0.30 %, while M5 at 16/4 um in place of 8/2 um left it at 0.30 %. The pair is therefore the larger term in the circuit.
     - ``trim`` (untrimmed_spread) in 20 samples
   * - 39
     - At ff, -40 C and 1.32 V with wcs passives the sense copy leads the pull-down by only 1.26 times, and s could stall at mid-supply and hold the output at 0 V.
     - minor
     - That case is one of the crossings, with line regulation and start-up run there.
     - ``make crossings``
   * - 40
     - At 125 C the core starts from its own leakage and the hold does not engage, so the overshoot guard is not exercised hot.
     - minor
     - The excursion row runs at 125 C at every corner. It now covers the whole power-up and is not met (row 47).
     - ``startup_excursion``
   * - 41
     - Off-switch junction leakage lifts the output by about 0.1 % when hot.
     - minor
     - It is part of every simulated figure at 125 C, including drift.
     - ``tc``, ``ladder``
   * - 42
     - The trim table must not drift away from the drawn ladder.
     - minor
     - One generator writes the schematic and the table, and the layout script reads its lengths from the table, so the three cannot disagree. signoff's LVS merges series units and cannot see one missing R3 unit (row 44). The project's own count of series strings compares the units of every string and their lengths with the schematic, and a test compares every drawn ladder body with the table.
     - ``scripts/strings.tcl`` through ``tests/test_strings.tcl``, and ``tests/test_layout.tcl``

Review of the drawn blocks
--------------------------

The drawn blocks were read from their GDS (device extraction and gate centroids in KLayout, a copy of sum_trim with one R3 unit shorted), and the whole circuit was run at conditions outside CI. The plan for the next work was then read by one reviewer against the specification and the landed netlists (rows 48 to 54).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The mirror pairs that set vref were split between blocks: M4 to MA, MPN to MBN, M4 to MB5 and ng to MFL each crossed two blocks, 57 to 434 um apart, with different finger layouts and source/drain extensions (0.34 um against 17 to 66 um). At a gm/Id of 10.6 /V one millivolt of threshold is 1.06 % of current, against 0.12 % of trimmed-error margin, and the models show none of it.
     - serious
     - MA and MB5 are fingers of M4's row in ptat_core, MBN of MPN's row in ntat_core, each from the diode's unit cell in one orientation with end dummies and in common centroid. Of the currents that set vref, only drain currents cross blocks (top, d5, floor). pg still reaches the start-up's sense device MK and the buffer's bias copy M8, whose currents do not set vref.
     - ``make matching`` (centroid offsets 0.000 um, extension 0.34 um on every mirror finger), run outside CI on the GDS built at dddf526 and again at df779eb and held to no limit, and every locked row on the extracted blocks
   * - 44
     - A ladder one unit short passes LVS: with one of R3's 117 base units shorted by a metal2 strap, signoff's LVS still matches, because it merges series units and compares within 1 %.
     - serious
     - A ``tool:`` row in the pending list. The project counts the rppd units of every series string in its own extraction of each block against the schematic.
     - ``tests/test_strings.tcl``, with the planted ``sum_trim_r3_unit_shorted.patch``
   * - 45
     - Metal covered part of R3 only: the tap tracks ran on metal4 over 0 to 40.5 % of the bodies of R3's two upper rows, and nothing covered R1, R2 or the rest of R3.
     - minor
     - The tap tracks run in channels beside the ladder rows, and no unit of R1, R2 or R3 has metal over its body.
     - ``make matching`` (cover 0 on every layer for all 279 units), run outside CI on the GDS built at dddf526 and again at df779eb, and ``tests/test_layout.tcl`` in CI, which fails if a line above metal2 crosses a body of R2 or R3
   * - 46
     - The Widlar pair cancels linear gradients but not curvature, because M2's units surround M1.
     - minor
     - Recorded: second moments in x of 369 um2 for M1 and 5033 um2 for M2. Splitting M1 across units would need a new unit cell.
     - ``make matching``, layout notes
   * - 47
     - Power-up was not monotonic: at slow_cold, -40 C, 1.32 V and code 14 the output reached 431 mV, fell to 0 V from 14 to 22 us and settled at 26 us, while the excursion row, which started at the first 90 %, read 0.12 %.
     - serious
     - Not met. A hold of the output from an inverter on s met the fall in transients, but made the whole circuit's operating points fail at slow_cold; three other holds did not meet it (design notes). The rows stand open in the pending list.
     - ``startup_rise_once`` (fall after 10 % at most 5 %) and ``startup_excursion`` over the whole power-up, open; ``startup_final`` holds each code's final value against its operating point
   * - 48
     - The macro's LVS cannot match the simulated trim logic, because the flow buffers the ports and resizes, while LVS and the benches use the Yosys netlist.
     - serious
     - Not built yet: one gate netlist, routed with DONT_BUFFER_PORTS, for the logic benches, the whole-circuit benches and the macro's LVS.
     - the macro's LVS and its row, when the macro is drawn
   * - 49
     - A pin cannot switch a curvature correction: cancelling the 0.69 mV bow of Vgs5 costs 19 mV at 27 C (four codes) or 107 ppm/K of slope.
     - serious
     - Not built yet: the corrected summing stage is a version with its own a, b and ladder base, shipped only if it meets every locked row.
     - every locked row on the version that ships, when it is built
   * - 50
     - A third summing stage of whole-unit copies breaks the supply-current and start-up budgets (30.1 to 30.9 uA at tt, 49 % more gate on pg).
     - serious
     - Not built yet: at most 4 uA more at tt with half-size copies, and an injector of its own.
     - ``supply_current`` and ``startup`` on that version
   * - 51
     - A power-down would fight the start-up: with the core off, s sits at 0 V and the injectors are fully on, and clamps would sink 5 to 16 uA.
     - serious
     - Not built: the reference has no power-down pin. A power-down must drive s to vdd and hold the injectors off, with long stacked clamps.
     - a power-down current figure and a start-up from its release, when the pin is added
   * - 52
     - The floor sink kept a gate node across blocks: MFL copied ng into ntat_core, where one millivolt moves its current by 2.4 to 3.4 %, 0.15 to 0.35 % of vref.
     - serious
     - MFL sits in the Widlar array with a centroid on M1's, and only its drain (floor) crosses to node x.
     - ``make matching`` (offset 0.000 um), run outside CI on the GDS built at dddf526 and again at df779eb, and every locked row on the extracted blocks
   * - 53
     - Running both summing versions' rows in CI would pass its 30 minute aim.
     - minor
     - For the next work: the version that does not ship runs as a make target with recorded results.
     - the CI run's time, when the corrected version is built
   * - 54
     - The own count of ladder units seems to repeat an LVS check.
     - not adopted
     - signoff's LVS cannot see a 0.85 % unit under its 1 % tolerance, so the smallest own check stands in beside the ``tool:`` row.
     - the row above on the ladder short

Review of the power sequencing
------------------------------

The design with its mirror copies in their diodes' rows was run through its power-up with the start-up and buffer nodes saved, at both temperature and supply ends of the five corners, and its matching was read from the GDS. The plan for power sequencing was then read by one reviewer against the specification and the landed netlists, with short operating points of the power-down state in which ideal switches stood in for the planned clamps, so its currents are lower bounds. Row 61 comes from a reading of the datasheet's trim statements against the trim bench and the trim code table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - An output hold released by s does not wait for the core. At ff and 125 C s stays within 49 to 67 mV of vdd once vdd passes 0.3 V, because pg lags vdd by up to 0.38 V and MK conducts before the core runs, so the output falls by 7.7 to 23.2 % after a 10 us ramp, and after a faster ramp at tt s crosses vdd/2 seven times.
     - serious
     - The hold comes from a detector of the running core, MDET on d1 against three long PMOS in series, with a MIM bootstrap from vdd so that hold follows the supply from 0 V. hold drives the output hold MO, and through an inverter run releases MH. s only cuts the injectors. A copy of ng, as planned, leaks as much as it carries at ff and 125 C, so the detector senses d1 (design notes).
     - startup_rise_once and startup_excursion at both temperature and supply ends of every corner, codes 1, 14 and 30, and loop_break_hold and loop_break_s
   * - 56
     - The power-down current aims cannot be met with the planned clamps: with ideal clamps the power-down state draws 31.7 nA at tt and 27 C and 1.13 to 1.35 uA at ff and 125 C, through MC and M2 with the supply across them, MB's gates at vdd and the trim logic.
     - serious
     - MCS (1/0.5 um) cuts MC's path, MB's gates go to pd_n, and the aims are 10 nA at tt and 27 C and 1 uA at 125 C with the trim logic's share printed apart.
     - power_down_current_typical and power_down_current_hot
   * - 57
     - Release at full supply overdrives the core: the injector drives d1 to 118 to 193 % of its final value, and settling takes up to 18.3 us.
     - minor
     - MDS (1/4 um) in series with MD limits the injection at release and at power-up alike.
     - power_down_release and power_down_release_rise_once, with d1's peak and the crossings of s printed
   * - 58
     - A long NMOS clamp that is on leaks through its gate, about 0.9 nA/um2 at tt and 27 C and 10 nA/um2 at ff and 125 C.
     - minor
     - The NMOS clamps are 0.15/0.5 um and the PMOS clamps 0.15/8 um, and the inverters that stay on in power-down are 0.15 or 0.3 um wide.
     - power_down_current_typical and power_down_current_hot
   * - 59
     - pd is missing from the port lists of the top level and of the blocks that hold a clamp.
     - minor
     - pd follows trim_en on the top level. startup takes pd and makes pd_n and pd_late, ptat_core takes pd and pd_n, ntat_core pd_n and pd_late, and the buffer pd_late, hold and run.
     - the block LVS runs; the macro's pins and LEF come with the macro
   * - 60
     - The floor sink does not share M1's diffusion context, and the floor current is 14 % of the PTAT current.
     - minor
     - Left as drawn. The layout notes give MFL's share of vref and the output's sensitivity to a 1 mV shift of its threshold.
     - the layout notes, from operating points of the whole circuit at tt on the schematic
   * - 61
     - The trim supply was unnamed, and a spare code was claimed at the low edge.
     - minor
     - Trim at the supply of use; codes 1 to 30 reach -12.18 % (CI run at 5a9e7e3).
     - the datasheet's Trim section and code table
