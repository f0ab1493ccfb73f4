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
     - R1 is 28 units and every weight is written without n.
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
     - M5 is 16/2 um in weak inversion, the follower M6 is short and narrow, and a PTAT floor sink sits on x.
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
