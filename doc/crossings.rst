Crossings
=========

The specification's ranges allow corners that CI does not run. ``make crossings`` runs each whole-circuit bench at six of them through ``signoff sim`` with ``benches/crossings.toml``, on the extracted blocks 1 to 4 and the schematic buffer and trim logic, and writes every figure to ``build/crossings/crossings.txt``. The figures below come from one such run of 54 bench runs on the tree of commit d3ee13f, ``make crossings CROSSINGS_JOBS=3``, which took 13 minutes with three runs at a time on eight cores while another signoff run shared the machine. All 54 gave their figures.

.. list-table:: Conditions of the crossings
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives (resistors, capacitors, HBT)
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

Every bench runs at the crossing's own conditions. The table of results takes, in order, untrimmed_pct, error_pct and code of the trim bench, tc_ppm of the drift bench, line_mv_per_v of the line bench, settle_us of the start-up bench, pm_deg of the PTAT loop, NTAT loop and buffer benches, and idd_ua of the supply current bench.

.. list-table:: Results at the crossings, make crossings at d3ee13f, blocks 1 to 4 extracted
   :header-rows: 1

   * - Crossing
     - Untrimmed at code 14 (%)
     - Trimmed error (%)
     - Trimmed code
     - Drift, box method (ppm/C)
     - Line, worst of codes 1, 14 and 30 (mV/V)
     - Start-up settling (us)
     - PTAT loop phase margin (deg)
     - NTAT loop phase margin (deg)
     - Buffer phase margin (deg)
     - Supply current (uA)
   * - sf
     - +3.24
     - 0.040
     - 10
     - 26.8
     - 19.3
     - 5.9
     - 72.0
     - 90.1
     - 70.2
     - 23.6
   * - fs
     - -5.53
     - 0.177
     - 21
     - 33.6
     - 16.6
     - 6.0
     - 69.4
     - 90.2
     - 70.0
     - 22.9
   * - slow_hot_highsupply_fastres
     - +9.47
     - 0.393
     - 2
     - 68.2
     - 27.5
     - 4.7
     - 74.3
     - 90.5
     - 65.1
     - 31.8
   * - slow_cold_fastres
     - +8.67
     - 0.339
     - 3
     - 58.1
     - 22.4
     - 10.2
     - 76.8
     - 89.7
     - 65.0
     - 23.1
   * - fast_cold_lowsupply_slowres
     - -11.20
     - 0.067
     - 29
     - 44.3
     - 15.1
     - 9.5
     - 67.9
     - 90.0
     - 74.4
     - 17.9
   * - fast_cold_highsupply_slowres
     - -10.66
     - 0.256
     - 28
     - 34.5
     - 15.1
     - 6.9
     - 68.0
     - 90.0
     - 74.5
     - 18.2

The start-up figure is the worst settling time of codes 1, 14 and 30 after the end of the 10 us ramp. The start-up residual is at most 0.74 nA (slow_hot_highsupply_fastres), and every operating point of the start-up bench equals the final value of its transient. Every locked row is also met at these six crossings, with the trim leaving at least 2 codes at either end. The project's row on the fall of the output after it first passes 10 % of its final value is missed here as at the five corners, with falls of 43.9 % (slow_hot_highsupply_fastres) to 76.7 % (fast_cold_highsupply_slowres), for the cause given in the design notes ("The output lifts during the supply ramp and falls back").

What was mended
---------------

Two crossings showed faults of the first cut before this design, and both are now part of CI or of this run. At ss and 125 C with bcs passives line regulation read 43 mV/V, because the summing copies left saturation at 1.08 V, and the mirror unit now has a lower saturation voltage. The table gives 27.5 mV/V at slow_hot_highsupply_fastres, and the CI run on a fresh clone of df779eb gives 27.46 mV/V at slow_hot_fastres. At ff and -40 C with a single start-up pull-down the sense node sat at mid-supply at 1.32 V and line regulation read 120 to 150 mV/V in a scratch sweep of the core, and the pull-down is now two devices in series (15.1 mV/V in the table). Both are recorded in ``doc/design_notes.rst``.

Failures
--------

An earlier run of the crossings, before the line and loop benches were changed, had two of its 54 runs fail, both at slow_cold_fastres and both in the solver, not in the circuit. The line bench's operating points failed gmin and source stepping there, and ngspice fell back to a transient operating point, which the bench refuses. The line bench now puts 1 TOhm from every node to ground and solves every point there (22.4 mV/V in the table). The PTAT loop bench met a singular matrix at the same crossing and fell back the same way. It now runs its deck a second time with gmin stepping at once and 1 TOhm from every node to ground when the first attempt falls back. In the crossings run at 02f3e90 that second attempt solved slow_cold_fastres by source stepping, with a loop gain of 28.7 dB at 1 Hz and a phase margin of 77.3 deg, and the bench printed ``stepped_op = 1`` there and 0 in every other run. That bench run took 22.5 minutes on one core, most of it in the first attempt. The run at d3ee13f gives 76.8 deg there, and its stepped_op figures are not quoted here.
