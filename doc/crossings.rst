Crossings
=========

The specification's ranges allow corners that CI does not run. ``make crossings`` runs each whole-circuit bench at six of them through ``signoff sim`` with ``benches/crossings.toml``, on the extracted blocks 1 to 4 and the schematic buffer and trim logic, and writes every figure to ``build/crossings/crossings.txt``. The figures below come from one such run of 54 bench runs on the tree of commit 02f3e90, ``make crossings CROSSINGS_JOBS=7``, which took 25 minutes with seven runs at a time on eight cores. All 54 gave their figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical
   * - slow_hot_highsupply_fastres
     - ss
     - 1.32 V
     - 125 C
     - bcs
   * - slow_cold_fastres
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_cold_lowsupply_slowres
     - ff
     - 1.08 V
     - -40 C
     - wcs
   * - fast_cold_highsupply_slowres
     - ff
     - 1.32 V
     - -40 C
     - wcs

Results
-------

The trim, drift, line and start-up benches run at the crossing's own conditions, and the line bench sweeps the supply from 1.08 to 1.32 V at the crossing's temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Untrimmed at code 14
     - Trimmed error, code
     - Drift
     - Line, worst of codes 1, 14, 30
     - Start-up
     - PTAT / NTAT / buffer margin
     - Supply current
   * - sf
     - +3.53 %
     - 0.323 %, 10
     - 23.5 ppm/C
     - 19.5 mV/V
     - 5.9 us
     - 72.6 / 90.7 / 70.1 deg
     - 23.6 uA
   * - fs
     - -5.30 %
     - 0.066 %, 21
     - 27.9 ppm/C
     - 16.7 mV/V
     - 6.0 us
     - 70.1 / 90.8 / 70.0 deg
     - 22.9 uA
   * - slow_hot_highsupply_fastres
     - +9.80 %
     - 0.096 %, 2
     - 63.9 ppm/C
     - 27.8 mV/V
     - 4.7 us
     - 74.8 / 91.2 / 65.0 deg
     - 31.8 uA
   * - slow_cold_fastres
     - +8.99 %
     - 0.048 %, 3
     - 53.8 ppm/C
     - 22.7 mV/V
     - 10.2 us
     - 77.3 / 90.2 / 65.0 deg
     - 23.1 uA
   * - fast_cold_lowsupply_slowres
     - -11.0 %
     - 0.145 %, 29
     - 52.4 ppm/C
     - 15.2 mV/V
     - 9.4 us
     - 68.6 / 90.5 / 74.3 deg
     - 17.9 uA
   * - fast_cold_highsupply_slowres
     - -10.5 %
     - 0.042 %, 28
     - 42.7 ppm/C
     - 15.2 mV/V
     - 6.8 us
     - 68.7 / 90.4 / 74.5 deg
     - 18.2 uA

The start-up figure is the worst settling time of codes 1, 14 and 30 after the end of the 10 us ramp. The largest start-up excursion after first reaching 90 % of the final value is 1.4 % (slow_cold_fastres, a dip at code 1), and the start-up residual is at most 0.74 nA (slow_hot_highsupply_fastres). Every row that CI holds at its five corners is also met at these six crossings, with the trim leaving at least 2 codes at either end.

What was mended
---------------

Two crossings showed faults of the first cut before this design, and both are now part of CI or of this run. At ss and 125 C with bcs passives line regulation read 43 mV/V, because the summing copies left saturation at 1.08 V, and the mirror unit now has a lower saturation voltage (28 mV/V at 1.32 V above, 27.8 mV/V in CI at slow_hot_fastres). At ff and -40 C with a single start-up pull-down the sense node sat at mid-supply at 1.32 V and line regulation read 120 to 150 mV/V in a scratch sweep of the core, and the pull-down is now two devices in series (15.2 mV/V above). Both are recorded in ``doc/design_notes.rst``.

Failures
--------

An earlier run of the crossings, before the line and loop benches were changed, had two of its 54 runs fail, both at slow_cold_fastres and both in the solver, not in the circuit. The line bench's operating points failed gmin and source stepping there, and ngspice fell back to a transient operating point, which the bench refuses. The line bench now puts 1 TOhm from every node to ground, and solves every point there (22.7 mV/V above). The PTAT loop bench met a singular matrix at the same crossing and fell back the same way. It now runs its deck a second time with gmin stepping at once and 1 TOhm from every node to ground when the first attempt falls back, which at slow_cold_fastres solved by source stepping and gave the 77.3 deg above with a loop gain of 28.7 dB; the bench prints ``stepped_op = 1`` there and 0 in every other run of the table. That bench run took 22.5 minutes on one core, most of it in the first attempt.
