kulsumref datasheet
===================

600 mV current-mode voltage reference for the 1.2 V domain, IHP SG13G2

Description
-----------

kulsumref is a trimmed 600 mV voltage reference for the 1.2 V core domain of an automotive sensor-interface chip. It is built from sg13_lv MOS devices, rppd resistors and MIM capacitors only. A subthreshold Widlar pair makes a current proportional to absolute temperature (PTAT), and the gate-source voltage of a subthreshold NMOS across a resistor makes a current that falls with temperature (NTAT). PMOS mirrors sum the two currents into a tapped rppd ladder, a 5-bit trim code selects the tap, and a two-stage Miller OTA in unity gain drives the tap voltage onto the ``vref`` pin into 10 pF. The circuit carries the 90 nm MOS-only reference described in "Chapter 1: Voltage references" (section "Voltage references in the literature") to SG13G2, with the changes listed in `Changes for SG13G2`_.

In the CI run on a fresh clone of 5a9e7e3, with blocks 1 to 4 extracted, the reference drifted by 26.2 ppm/C at tt and by at most 82.2 ppm/C (fast_hot_lowsupply_slowres) from -40 to 125 C after one trim at 27 C. Line regulation was at most 27.7 mV/V, and the supply current was 23.2 uA at tt. In the 20 mismatch samples at tt, the row that the specification holds, the trimmed output stayed within 0.360 % of 600 mV. The trim range runs 20 samples at every corner and both supply ends, and in those samples the trimmed output reached 0.397 % (slow_cold, 1.08 V). With pd high the reference draws 8.5 nA at tt and 27 C, and after pd falls the output rises once to within 1 % in at most 14.3 us. `Electrical characteristics`_ gives every row with its minimum, typical and maximum.

Block diagram
~~~~~~~~~~~~~

::

                                 vdd 1.08 to 1.32 V, vss
    +--------------+     d1     +---------------------+
    | startup      |----------->| ptat_core           |
    | sense MK     |<---- pg ---| Widlar M1, M2, R1   |
    | inject MI,   |            | floor sink MFL      |
    | MI2, hold    |            | cascode MC, MF, C1  |
    +--------------+            | mirror M3, M4,      |
       |      |                 | copies MA, MB5      |
       |      |                 +---------------------+
       |      | d5              d5 |  floor ^     | top
       |      |                    v        |     |
       |      |                 +---------------------+
       |      +---------------->| ntat_core           |
       |                        | M5, R2, follower M6 |
       |                        | diode MPN, copy MBN |
       |                        | C1                  |
       |                        +---------------------+
       |                            | top         |
       |                            v             v
       |                        +---------------------+  vtap  +---------------+
       |                        | sum_trim            |------->| buffer        |---> vref
       |                        | ladder R3           |  pg -->| Miller OTA    |    10 pF
       |                        | 36 tap gates        |        | hold MO, MH   |
       |                        +---------------------+        +---------------+
       |                                   ^ sel_coarse, sel_fine      ^
       |                        +---------------------+                |
       |  trim[4:0], trim_en -->| trim_decode         |                |
       |                        +---------------------+                |
       +-------------------------- hold, run --------------------------+

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - ptat_core
     - M1 (one unit) and M2 (eight units, source on R1 of 31 rppd units) run in weak inversion. The PMOS mirror M3, M4 closes the loop. M1's drain drives the narrow long follower MF, whose source is ng, so that M1 keeps its drain-source voltage when hot, and the cascode MC keeps M2's drain from following the supply. C1 on d1 is part of the loop compensation. The copies that set vref sit here, beside their diodes. MA copies the PTAT current into the ladder top, MB5 biases M5 through d5, and the floor sink MFL draws a PTAT floor from node x of the NTAT core (floor). pg also leaves the block for the start-up's sense device MK and the buffer's bias copy M8, whose currents do not set vref.
   * - startup
     - The diode MD, fed from vdd through the switch MDS, drives MI into d1 and MI2 into d5 while the sense node s is low. MK, a copy of the mirror, pulls s to vdd once pg carries current, which turns both injectors off. Two long NMOS in series pull s down while the core is off. The block also holds the output until the core runs: hold, pulled up by three long PMOS in series and bootstrapped to vdd by the MIM capacitor CH, is pulled down by the detector MDET in the PTAT core once d1 is up, and the inverter behind it makes run. pd_n and pd_late are made here from pd.
   * - ntat_core
     - M5 (8/2 um, weak inversion) holds its gate-source voltage across R2 (78 units) through the follower M6, so that the current in the diode MPN is Vgs5 / R2 plus the floor current drawn through floor. MBN, in MPN's row, copies it into the ladder top. d5 carries M5's PTAT bias from the PTAT core, and C1 on d5 sets the dominant pole of this loop.
   * - sum_trim
     - The copies MA and MBN in the cores feed the top of the ladder R3, which has 117 whole units, one unit cut to the fraction of the base, and 31 segments each 0.79 % of the tap below. Transmission gates select one tap of a group of eight (sel_fine) and one group of four (sel_coarse) onto vtap.
   * - buffer
     - An NMOS input pair (36/4 um) with a PMOS mirror load drives a PMOS common-source stage, compensated by a MIM capacitor of 45 by 45 um (about 3 pF) in series with an rppd zero resistor of about 30 kOhm. Its bias is a PTAT copy from pg. While hold is high, MO holds the output at vss and MH holds the first stage at vdd, so the output stage is off.
   * - trim_decode
     - SystemVerilog synthesised to kit cells. trim_en low selects code 14 whatever the trim pins carry, and code[4:3] and code[2:0] are decoded one-hot onto sel_coarse and sel_fine with their complements.

Pins
~~~~

The subcircuit ``kulsumref`` in ``spice/kulsumref.spice`` has the pin order ``vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - vref
     - output
     - 600 mV after trim, drives 10 pF
   * - trim[4:0]
     - input, vdd levels
     - trim code, applied while trim_en is high
   * - trim_en
     - input, vdd levels
     - high in operation, low selects code 14 for the trim measurement
   * - pd
     - input, vdd levels
     - high powers the reference down and holds vref at vss; low in operation

The trim pins are static in operation. They must be valid, and trim_en high, from the start of the supply ramp, because a code change that crosses a group boundary passes through other codes for the skew of the trim logic.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Load capacitance on vref
     -
     - 10
     -
     - pF
   * - Supply ramp, 0 V to vdd, as simulated
     -
     - 10
     -
     - us

Every figure is simulated at the five corners below. Temperature sweeps and the supply ends of a row run inside its bench, at the corner's process and passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors, capacitors, HBT
     - Purpose
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
     - typical part
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - slow MOS at the low supply and the cold end
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs
     - fast MOS at the high supply and the hot end
   * - slow_hot_fastres
     - ss
     - 1.08 V
     - 125 C
     - bcs, bcs, wcs
     - least headroom, and the top of the untrimmed spread
   * - fast_hot_lowsupply_slowres
     - ff
     - 1.08 V
     - 125 C
     - wcs, wcs, bcs
     - least gate voltage on M5, and the bottom of the untrimmed spread

Six further crossings outside CI (sf and fs at 27 C, ss with bcs passives at 125 C and 1.32 V and at -40 C and 1.08 V, ff with wcs passives at -40 C at both supply ends) are recorded in ``doc/crossings.rst``.

Electrical characteristics
--------------------------

The table below is written by ``doc/characteristics.tcl`` from the value table of one signoff run (``make characteristics RUN=... LABEL=...``), and its title names that run. Min and Max are the least and the greatest figure over the five corners and every temperature, supply and code that the row runs, with the place where each occurs. Typ is the figure at tt, or the span of the figures at tt where the row runs several conditions there. For the rows with mismatch samples (trimmed error in samples, trim range) the samples at each corner and supply are first reduced to their worst, and the untrimmed spread gives both ends of the band of 3 sigma about the mean of its 20 samples. Limit is the row's limit in ``signoff/kulsumref.limits.toml`` or, for the project's own rows, in ``signoff/kulsumref.toml``. A stretch row is printed and gates nothing.

In the Source column, extracted means that blocks 1 to 4 were simulated from their extracted layouts with the buffer and the trim logic as schematics (the trim logic as kit-cell transistors). The buffer's phase margin belongs to the schematic buffer. The trim logic rows come from Icarus on the gate netlist, and the model row compares the real-number model with the transistors. A row that the run did not produce reads "not in this run". The trim logic's flow rows come from one run of the flow outside the corners, at the flow's own slow and fast cell corners, and read "one run".

.. include:: characteristics.rst

Most of the supply current flows in copies of the PTAT current, so it rises with temperature and with low-resistance passives (bcs). The specification holds it at tt only, and the other corners are reported.

Trim
----

The part is trimmed once, at 27 C and at the supply at which it will run. The trimmed error holds at that supply, and a later change of supply moves the output by the line regulation. With trim_en low the reference runs at code 14 whatever the trim pins carry, and ``vref`` is measured in mV. The trim procedure then predicts the output at every code from the ladder as drawn and picks the code nearest 600 mV::

    $ tclsh trim/trim.tcl 640
    code = 6
    predicted_mv = 600.953
    error_pct = 0.1589

The code is then applied to trim[4:0] with trim_en high. The procedure refuses a reading that is missing, not a number or outside 300 to 900 mV, one that needs code 0 or code 31 (so that at least one code is spare at either end), and one whose predicted error exceeds 0.5 %. The ladder steps by a constant ratio of 1.0079 (0.79 %) from one code to the next, so the quantisation error is at most half a step at every code. The procedure takes the tap of every code from ``trim/ladder_taps.tcl``, which ``xschem/gen_sum_trim.tcl`` writes from the lengths that it draws, and the layout script reads the same table.

The table below gives each code with the readings at code 14 that select it. It is written by ``doc/trim_codes.tcl`` from ``trim/ladder_taps.tcl``.

.. include:: trim_codes.rst

The trimmed error in the table of electrical characteristics includes the quantisation, the buffer offset and the mismatch of the ladder segments, because each sample is trimmed by this procedure from its own simulated reading.

Trim logic
----------

``rtl/trim_decode.sv`` gates the trim pins with trim_en and decodes code[4:3] one-hot onto sel_coarse and code[2:0] onto sel_fine, each with its complement for the transmission gates. Every pin is gated, so trim_en low gives code 14 even with X or Z on the trim pins. Yosys maps the RTL to the kit's standard cells (``synth/trim_decode.tcl``), and OpenROAD writes the SPICE view of that netlist with the kit's pin order (``synth/trim_decode_spice.tcl``), which the whole-circuit benches simulate as transistors.

The logic bench (``benches/logic/tb_trim_decode.sv``) runs the gate netlist in Icarus inside the real-number model. It applies all 32 codes with trim_en high, seven pin patterns with trim_en low and two codes after trim_en returns high, and at each one it checks the four select buses and that ``vref`` lies within 0.1 % of the model's output at the expected code. It then holds pd high, x and z, checks that ``vref`` is 0 V each time, and checks that after pd falls ``vref`` is still 0 V at 90 % of the fitted release delay and within 1 mV of its value before power-down once the release has settled. The reset bench holds trim_en low with X on the trim pins and counts the outputs that are not 0 or 1.

``make flow`` runs the RTL through the kit's stock OpenROAD flow for ihp-sg13g2 (``flow/config.mk``), and the flow bench does the same in the signoff run. trim_decode has no clock, so ``flow/trim_decode.sdc`` times the paths from the trim pins to the selects against a 20 ns virtual clock with a 5 % derate, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries, and the bench fails if no path is timed. In the CI run on a fresh clone of 5a9e7e3 the flow bench gave a setup slack of 19.09 ns at the slow corner and a hold slack of 0.123 ns at the fast corner, and the router left no violation. In the same run the flow took 50 s and timed 24 endpoints, and after placement the design had 526 um2 of cells (the flow's "Design area", against 325 um2 after synthesis). Its die is 160 by 160 um, because the platform's power ring needs a core of about 100 um, and not because of the logic. The routed netlist comes from the flow's own synthesis with its port buffers, so it is not the netlist that the whole-circuit benches simulate.

Start-up
--------

The core has a zero-current state, which the start-up block leaves. While pg sits at vdd the sense copy MK carries no current, the two series pull-downs hold s low, and the diode MD, fed through the switch MDS, drives MI into d1 and MI2 into d5. A high d1 turns on the follower, the cascode and both Widlar devices together, so no state with the injector on can hold, and MI2 starts the NTAT loop in parallel. Once the PTAT mirror conducts, MK pulls s to vdd and both injectors turn off, leaving a residual current that is a row of the table.

The output is held at vss until the core runs, so that it rises once. The node hold is bootstrapped to vdd by the MIM capacitor CH, so it follows the supply from the first millivolts of a ramp, and three long PMOS in series keep it high afterwards with a few tens of nanoamps. While hold is high, MO holds vref at vss and, through the inverter that makes run, MH holds the buffer's first stage at vdd, so the output PMOS is off. The detector MDET in the PTAT core pulls hold down once d1 is up, that is once the core carries current, and the buffer then drives vref from vss to the tap. The detector senses d1 because ng, the Widlar gate, moves too little when hot: a copy of ng leaks as much at ff and 125 C with the core stopped as it carries with the core running. hold rises only slowly after a release, so the dip of d1 when the injection is cut does not engage the hold again. hold feeds forward to the buffer only, so the hold adds no operating point, which the loop-breaking bench shows by forcing hold and s in turn from vss to vdd at both temperature and supply ends of every corner and counting one zero crossing of the returned current each time.

The start-up rows run a 10 us ramp from 0 V to vdd with trim_en and the trim pins following the supply, at -40 and 125 C and at both supply ends, and look at codes 1, 14 and 30. The settling time runs from the end of the ramp until the output stays within 1 % of its value at 50 us. The level row holds the output at code 14 at 50 us inside a band about 600 mV, and a second row holds each code's value at 50 us within 1 mV of an operating point at the same code, so that a core that never started cannot read as settled. Two further rows hold the shape of the power-up: after the output first passes 10 % of its final value it must not fall by more than 5 % of that value, and the excursion over the whole power-up must stay within 10 %. In the CI run on a fresh clone of 5a9e7e3 the output fell by at most 0.97 % after passing 10 %, the largest excursion was 4.79 % (the output lies a few percent below its final value while the tap settles), and start-up took 12.7 us after the ramp at worst, at slow_cold, -40 C and 1.08 V (plot under `Plots`_). The start-up is aimed at 10 us and takes longer only at the ss corners at -40 C, where pg, about 17 pF of PMOS gate, is discharged by the core's own current after the injection stops.

Ramps of 1 us and 100 us, and supply dips to 0.3 V and to 0 V that stop the core, give the same single rise in scratch transients on the schematic (falls of 0.75 % at most). A fast dip that leaves the core running, from 1.32 to 0.9 V for 4 us with 1 us edges, moves the output with the supply by up to 35 % through the buffer's output stage, which is the buffer's supply rejection at high frequency and not a start-up event (design notes, "A fast supply dip moves the output through the buffer").

Power-down
----------

pd high powers every analog block down. The trim logic stays powered and holds its selects. pd_n and pd_late are made from pd by two long, weak inverters in the start-up block, so that a slow edge on pd draws a small crowbar current and the clamps act in order.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Node or device
     - State in power-down
     - Device
   * - pg, png
     - at vdd, so every mirror is off
     - MPC, MPNC, PMOS 0.15/8 um on pd_n
   * - cascode path of M2
     - open, so M2 and MC do not carry the supply across them
     - MCS, NMOS 1/0.5 um in series with MC, on pd_n
   * - d1, ng
     - at vss
     - MD1C, MNGC, NMOS 0.15/0.5 um on pd
   * - d5, buffer bias nbias
     - at vss
     - MD5C, MBC, NMOS 0.15/0.5 um on pd_late
   * - injection
     - cut from vdd
     - MDS, PMOS 1/4 um in series with MD, on pd
   * - s
     - at vss, so that the injectors start the core as soon as MDS closes
     - MSC, NMOS 0.15/4 um on pd_late; MB off (gates on pd_n)
   * - hold
     - at vdd, so vref is held at vss and the first stage at vdd
     - MHC, PMOS 0.15/2 um on pd_n
   * - vref
     - at vss
     - MO
   * - trim logic
     - powered, selects unchanged
     - 

The power-down bench raises pd at 40 us, with the reference settled after a 10 us ramp, lowers it at 60 us, and reads the supply current from the transient averaged over 54 to 59 us. pd is driven through 1 kOhm with 100 ns edges. A second trim decode on a supply of its own, with the same inputs, gives the trim logic's share. The figures below come from the CI run on a fresh clone of 5a9e7e3, worst of codes 1, 14 and 30.

.. list-table:: Power-down and release
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Supply (V)
     - Power-down current (nA)
     - Trim logic share (nA)
     - Entry (us)
     - Peak over running current
     - Release to 1 % (us)
     - d1 peak (% of running)
   * - tt
     - 27
     - 1.2
     - 8.54
     - 2.86
     - 0.25
     - 1.03
     - 9.0
     - 133
   * - tt
     - -40
     - 1.08
     - 2.40
     - 0.52
     - 0.25
     - 1.13
     - 10.2
     - 125
   * - tt
     - -40
     - 1.32
     - 6.25
     - 1.31
     - 0.17
     - 1.35
     - 9.6
     - 143
   * - tt
     - 125
     - 1.08
     - 171.1
     - 92.6
     - 0.38
     - 0.96
     - 9.1
     - 117
   * - tt
     - 125
     - 1.32
     - 206.5
     - 110.6
     - 0.27
     - 1.01
     - 9.2
     - 139
   * - slow_cold
     - -40
     - 1.08
     - 0.82
     - 0.15
     - 0.33
     - 1.12
     - 14.3
     - 117
   * - slow_cold
     - -40
     - 1.32
     - 1.94
     - 0.38
     - 0.21
     - 1.39
     - 12.1
     - 139
   * - slow_cold
     - 125
     - 1.08
     - 56.6
     - 15.0
     - 0.49
     - 0.97
     - 9.9
     - 122
   * - slow_cold
     - 125
     - 1.32
     - 68.8
     - 18.4
     - 0.34
     - 0.97
     - 9.2
     - 143
   * - fast_hot
     - -40
     - 1.08
     - 7.56
     - 2.17
     - 0.19
     - 1.12
     - 8.7
     - 129
   * - fast_hot
     - -40
     - 1.32
     - 19.7
     - 4.98
     - 0.13
     - 1.30
     - 7.7
     - 152
   * - fast_hot
     - 125
     - 1.08
     - 656.1
     - 464.2
     - 0.29
     - 0.96
     - 10.7
     - 108
   * - fast_hot
     - 125
     - 1.32
     - 782.4
     - 548.3
     - 0.22
     - 1.05
     - 9.0
     - 107
   * - slow_hot_fastres
     - -40
     - 1.08
     - 0.82
     - 0.15
     - 0.29
     - 1.02
     - 12.0
     - 115
   * - slow_hot_fastres
     - -40
     - 1.32
     - 1.94
     - 0.38
     - 0.19
     - 1.28
     - 9.0
     - 137
   * - slow_hot_fastres
     - 125
     - 1.08
     - 56.7
     - 15.0
     - 0.45
     - 0.98
     - 9.3
     - 120
   * - slow_hot_fastres
     - 125
     - 1.32
     - 68.8
     - 18.4
     - 0.30
     - 0.97
     - 8.3
     - 131
   * - fast_hot_lowsupply_slowres
     - -40
     - 1.08
     - 7.56
     - 2.17
     - 0.21
     - 1.21
     - 9.3
     - 132
   * - fast_hot_lowsupply_slowres
     - -40
     - 1.32
     - 19.7
     - 4.98
     - 0.15
     - 1.39
     - 7.9
     - 157
   * - fast_hot_lowsupply_slowres
     - 125
     - 1.08
     - 655.5
     - 464.2
     - 0.32
     - 0.96
     - 12.6
     - 108
   * - fast_hot_lowsupply_slowres
     - 125
     - 1.32
     - 781.7
     - 548.3
     - 0.24
     - 1.17
     - 10.9
     - 113

After pd falls the circuit runs the same sequence as at power-up, at full supply: MDS closes, the injectors start the core from a low s, and the hold releases the output once d1 is up. MDS limits the injection, so d1 peaks at 107 to 157 % of its running value. The output rose once after every release, and s crossed vdd/2 once.

When pd rises in operation the output falls below 10 % of its value within 0.50 us. For about 20 ns the supply current then rises above the running current, by up to a factor of 1.39 at -40 C and 1.32 V and 1.04 at tt and 27 C, while the clamps charge pg, png and hold and the core still draws its current. That row is open and listed in the pending list, with the four orders of the clamps that were tried in the design notes.

Stability
---------

Three feedback loops are each broken at one gate by a loop-gain bench (``benches/loop.tcl``) that closes the loop again for DC through a large inductor, with trim_en low at code 14 and 10 pF on ``vref``.

.. list-table::
   :header-rows: 1
   :widths: 16 26 38 20

   * - Loop
     - Broken at
     - Compensation
     - Row
   * - PTAT core
     - gate of the follower MF
     - The gate area on pg and ng sets the dominant pole, and C1 (12 by 12 um) on d1 adds the second one. The bench takes in the level-shifted Widlar diode and the mirror loop together.
     - PTAT core loop phase margin
   * - NTAT generator
     - gate of M6
     - C1 (36 by 36 um) on d5, sized at fast_hot. The floor sink MFL keeps M6's transconductance up when I_N falls hot.
     - NTAT loop phase margin
   * - Output buffer
     - inverting input, unity gain into 10 pF
     - Miller capacitor of 45 by 45 um (about 3 pF) with an rppd zero resistor of about 30 kOhm
     - Buffer phase margin

The margins at the five corners are in the table of electrical characteristics. At the crossing ss, -40 C, 1.08 V with bcs passives, outside CI, the PTAT loop gives 76.8 deg in the crossings run at d3ee13f. In an earlier crossings run, at 02f3e90, the bench solved its operating point there only on its second attempt, with gmin stepping at once, and gave 77.3 deg (``doc/crossings.rst``).

Noise
-----

The output noise is integrated from 10 Hz to 100 kHz by ``.noise`` at code 14 on the whole reference. In the CI run on a fresh clone of 5a9e7e3 it missed the stretch goal of 100 uV at every corner, with 102.8 to 134.5 uV. The noise bench also prints its five largest contributors. In the same run, on the extracted blocks at tt, the two fingers of the PTAT mirror diode M4 gave 63.0 uV together (44.6 uV each), and each finger of the summing copy MBN and of the NTAT diode MPN gave about 24 uV, so the mirrors' noise sets the gap. The extracted netlist names its devices by number, and these were labelled by reading each device's nets and size in the extracted netlist. The bench runs one ladder unit alone as well, which gave 1.28 uVrms at tt in the CI run on a fresh clone of 5a9e7e3, the thermal noise of 991 Ohm, so the rppd model contributes its noise in the same run. No change has been made yet to meet the stretch goal.

Layout and area
---------------

Blocks 1 to 4 are drawn by Magic Tcl scripts (``layout/<cell>.tcl``) and pass DRC with the kit's KLayout deck and LVS by Magic extraction and netgen in their own signoff runs (``signoff run signoff/<cell>.toml``). ``make rules`` finds no LU.b or wide-line spacing violation in any of them. The Widlar pair is a 5 by 5 common-centroid array with M1 at its centre and a ring of dummies, each PMOS mirror is a common-centroid row with a dummy at each end, and each rppd array has dummy units at its edges. Every copy that sets vref is drawn in the row or array of its diode, the PMOS copies from their diode's unit, so of the currents that set vref only drain currents cross from block to block. pg also reaches MK in the start-up block and the buffer's bias copy M8 (8/4 um), whose currents do not set vref. No metal lies over any resistor unit. ``make matching``, which is not part of CI, reads the centroids and source/drain extensions back from the GDS, and at df779eb it gave a centroid offset of 0.000 um for every pair, with the same output at 13aaa0e with the power-down devices drawn. In CI the project's tests count the rppd units of every series string in an own extraction against the schematic, because signoff's LVS compares merged series resistors only within 1 %. ``doc/layout.rst`` describes the drawing of each block, and the sizes below come from the signoff runs recorded there.

.. list-table::
   :header-rows: 1

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
   * - startup
     - 49.5
     - 47.9
     - 2,372
   * - ptat_core
     - 265.3
     - 105.8
     - 28,084
   * - ntat_core
     - 257.2
     - 37.3
     - 9,594
   * - sum_trim
     - 162.0
     - 72.3
     - 11,714

The four drawn blocks cover 51,764 um2. The buffer is not drawn. The trim logic has been placed and routed on its own by the kit's OpenROAD flow, with 526 um2 of standard cells (`Trim logic`_), but not inside the macro, so the area of the whole macro is not known yet.

.. figure:: layout_ptat_core.png

   PTAT core, with the mirror row (M3, M4, MA, MB5) at the top, the Widlar array with the floor sink in the middle, and R1, MC, MS, MF, the power-down devices, the detector MDET and C1 in the bottom row.

.. figure:: layout_startup.png

   Start-up block, with MK, the column of MDS, MD, MI and MI2, and CH along the top, the pull-downs and the hold pull-up in the middle, and the inverters, MHC and MSC in a row at the bottom.

.. figure:: layout_ntat_core.png

   NTAT generator, with the PMOS row of MPN and MBN over R2, the power-down device MPNC beside the row, and M6, M5, the power-down device MD5C and C1 to the right.

.. figure:: layout_sum_trim.png

   Sum and trim block, with the ladder at the left, its tap channels beside the rows, and the tap switches in two banks at the right.

Real-number model
-----------------

``model/kulsumref.sv`` is a SystemVerilog model with real ports for vdd, temperature and vref and the logic ports trim[4:0], trim_en and pd. It instantiates the trim decoder's RTL (``rtl/trim_decode.sv``), and ``model/kulsumref_core.sv`` computes the output from the select lines with the equations below, where dT is the temperature above 27 C and tap(k) is the ladder in units at code k. The summing copies MA and MBN sit in the PTAT and NTAT cores and drive the ladder top directly, so a I_P and b I_N are the currents of the two copies into the ladder, with I_P the Widlar current in R1 and I_N the current in the NTAT diode MPN.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Equation
   * - rppd unit
     - RU(T) = RU0 (1 + TC1 dT + TC2 dT^2)
   * - Widlar current
     - I_P = n(T) VT ln 8 / (31 RU(T)), with n(T) = n0 + n1 dT + n2 dT^2
   * - Gate-source voltage of M5
     - Vgs5(T) = V0 + S1 dT + S2 dT^2
   * - Floor sink's share of I_P
     - f(T) = f0 + f1 dT + f2 dT^2
   * - NTAT current
     - I_N = s_R2 Vgs5(T) / (78 RU(T)) + f(T) I_P
   * - Output
     - V = (a I_P + b I_N) RU(T) tap(k) + Vos0 + Vos1 dT + L (vdd - vdd_fit), with vdd_fit the supply of the corner that was fitted
   * - Start-up
     - vref = V (1 - exp(-(t - t_on - t_delay) / tau)) from t_on + t_delay and 0 V before, with t_on the time at which vdd last rose to 1.0 V
   * - Power-down and release
     - vref = 0 V while pd is high, x or z; after pd falls with the supply up, vref = V (1 - exp(-(t - t_pd - t_release) / tau_release)) from t_pd + t_release, with t_pd the time at which pd fell

A tap is selected only when exactly one coarse and one fine select are high with their complements low, and otherwise the output is 0 V.

The model bench (``benches/model.tcl``) simulates the blocks at its own corner on the netlist that signoff hands it, and ``model/fit.tcl`` fits every coefficient from those simulations. The whole reference is trimmed and swept over temperature as in the drift bench, and it is then solved at 27 C at 1.08 and 1.32 V, which gives L and the level of the ladder top. Both cores with the start-up are swept over temperature with the drains of MA and MBN held at that level by voltage sources, and the floor sink's current is read on its way into node x. V(s2) over VT ln 8 gives n(T), and the voltage of node x gives Vgs5(T). The gain a is the least-squares ratio of MA's current to I_P, with I_P computed from the fitted n(T) and RU(T), and f(T) is fitted to the floor sink's current over the same I_P. One least-squares fit of MBN's current against Vgs5(T) / (78 RU(T)) and the floor sink's current gives b as the weight of the floor current, and the other weight divided by b is s_R2. The sum and trim block alone, fed at its top with the sum of both copies' currents at 27 C, gives tap(k) at all 32 codes and RU(T) over temperature at the trimmed code. The buffer alone in unity gain at a 0.6 V input, biased from a PMOS diode that carries MA's current at 27 C scaled with absolute temperature, gives Vos0 and Vos1. A start-up transient of the whole reference after a 10 us supply ramp gives t_delay and tau from its last rise through 50 % and the next through 90 %, and a release transient at code 14, with pd falling through 1 kOhm with a 100 ns edge 30 us after the supply settled, gives t_release and tau_release in the same way from the pd edge. The coefficients are written into ``kulsumref_fit.svh``, and the model runs in Icarus over -40 to 125 C at the trimmed code. The figure error_mv is the largest difference from the transistors' temperature sweep at the same code, and model_agreement judges it at tt. If the trim refuses the part, the bench says so and runs the model at the nearest code, which no corner of the run below did.

The bench prints every fitted figure with the prefix ``model_``, as listed in the table. It prints only the constant term of each polynomial and TC1, so TC2, n1, n2, S2, f1, f2 and Vos1 are not printed and are not given here. The table lists f0, the floor sink's share of I_P at 27 C.

.. list-table:: Fitted coefficients at each corner, model bench in the CI run on a fresh clone of 5a9e7e3, blocks 1 to 4 extracted
   :header-rows: 1

   * - Coefficient
     - Bench figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_fastres
     - fast_hot_lowsupply_slowres
   * - Trimmed code
     - code
     - 16
     - 7
     - 25
     - 3
     - 29
   * - RU0 (Ohm)
     - model_unit_ohm
     - 991.2
     - 1086.8
     - 895.6
     - 895.6
     - 1086.8
   * - TC1 (ppm/K)
     - model_unit_tc1_ppm
     - 131.3
     - 134.4
     - 128.1
     - 126.6
     - 135.3
   * - n0
     - model_slope_n
     - 1.08102
     - 1.05999
     - 1.10035
     - 1.07662
     - 1.08183
   * - V0 (mV)
     - model_vgs5_mv
     - 185.0
     - 218.0
     - 154.6
     - 225.4
     - 146.9
   * - S1 (uV/K)
     - model_vgs5_slope_uv_per_k
     - -636.9
     - -658.5
     - -614.3
     - -628.6
     - -643.8
   * - f0
     - model_sink_share
     - 0.14247
     - 0.12304
     - 0.16134
     - 0.12398
     - 0.16106
   * - s_R2
     - model_r2_scale
     - 0.98946
     - 0.98265
     - 0.99418
     - 0.98650
     - 0.99111
   * - a
     - model_copy_ptat
     - 0.99973
     - 0.99647
     - 1.00146
     - 0.99561
     - 0.99894
   * - b
     - model_copy_ntat
     - 1.00926
     - 1.01212
     - 1.00736
     - 1.00758
     - 1.00745
   * - Vos0 (uV)
     - model_offset_uv
     - -23.4
     - -67.0
     - 4.8
     - -61.2
     - -28.3
   * - L (mV/V)
     - model_line_mv_per_v
     - 15.9
     - 17.3
     - 15.2
     - 18.3
     - 15.0
   * - t_delay (us)
     - model_startup_delay_us
     - 3.52
     - 10.90
     - 5.01
     - 3.27
     - 6.40
   * - tau (us)
     - model_startup_tau_us
     - 0.666
     - 0.785
     - 0.359
     - 0.495
     - 0.469
   * - t_release (us)
     - model_release_delay_us
     - 5.752
     - 11.794
     - 4.843
     - 4.661
     - 9.074
   * - tau_release (us)
     - model_release_tau_us
     - 0.514
     - 0.811
     - 0.528
     - 0.591
     - 0.441
   * - Model drift, box method (ppm/C)
     - model_tc_ppm
     - 24.1
     - 74.1
     - 93.1
     - 57.7
     - 70.0
   * - Largest difference from the transistors (mV)
     - error_mv
     - 0.21
     - 0.20
     - 0.76
     - 0.15
     - 0.66

Each corner has its own fit, made from that corner's block simulations, and is compared with the transistors at the same corner. The largest difference, 0.58 mV at fast_hot, is within the 3 mV that model_agreement holds at tt (0.19 mV there). The model bench does not print the transistors' drift, so the model's drift is not compared with it here.

Plots
-----

``make plots RUN=... LABEL=...`` draws the plots below from one signoff run, and each plot prints the label of its run at its foot.

.. figure:: vref_temperature.png

   Output against temperature from -40 to 125 C at each corner, after trim at 27 C, with the trimmed code and the box-method drift of each corner.

.. figure:: vref_supply.png

   Change of the output against supply from 1.08 to 1.32 V at tt for codes 1, 14 and 30, with the line regulation of each code.

.. figure:: trim_transfer.png

   Output at every trim code at tt, and the step from the code below in percent.

.. figure:: startup.png

   Output at code 14 after a 10 us supply ramp, for the slowest case at tt and the slowest case of all corners.

.. figure:: buffer_loop.png

   Loop gain and phase of the output buffer in unity gain into 10 pF, at tt and at the corner with the least phase margin.

.. figure:: untrimmed_spread.png

   Untrimmed output at code 14 at 27 C in the mismatch samples of every corner at both supply ends, stacked by corner.

.. figure:: trimmed_error.png

   Output after trim in the same samples, stacked by corner.

The two records below are drawn with the real-number model by ``make records``, which runs the model bench at each corner and then the model alone over temperature at every code and over the supply at the trimmed code, and they are model figures. Both come from ``make records`` at 5a9e7e3 with blocks 1 to 4 extracted.

.. figure:: model_codes.png

   Output against temperature from -40 to 125 C at all 32 trim codes, model at tt.

.. figure:: model_supply.png

   Output against supply from 1.08 to 1.32 V at 27 C, at the trimmed code of each corner, each corner with its own fit.

Changes for SG13G2
------------------

The original is the 90 nm reference described in "Chapter 1: Voltage references", section "Voltage references in the literature". There, the Widlar pair M1, M2 runs in weak inversion and is closed by the simple mirror M3, M4 in saturation, so the current in R1 is n VT ln(S2/S1) / R1. The NTAT generator (M5 to M9) makes a current Vgs5 / R2, scaled by a mirror ratio, with M5 in weak inversion. M10 and M11 copy the two currents, and their sum flows into R3, across which the output is taken. The chapter reviews it against its own target of a supply of at most 1 V and a power under 1 uW, and finds it unsuited because its power exceeds 1 uW and its line sensitivity and temperature coefficient are too high. The chapter's text does not give the original's resistor type, device lengths, supply, temperature range or any trim.

.. list-table::
   :header-rows: 1
   :widths: 14 22 32 32

   * - Item
     - Original, as the chapter describes it
     - kulsumref
     - Reason
   * - Resistors
     - R1, R2 and R3, type not given
     - R1 (31 units), R2 (78 units) and the ladder R3 are all built from one rppd unit of 2 by 7.4 um
     - The sheet resistance and its temperature coefficient cancel in R3/R1 and R3/R2, so the output depends on ratios that track. The rppd end resistance is about 35 Ohm at every resistor corner, so the cut segments of the ladder keep their ratio to a whole unit.
   * - PTAT voltage
     - n VT ln(S2/S1)
     - VT ln 8, with M2 made of eight units
     - M2's bulk is the common substrate while its source sits on R1, so the body term cancels the slope factor. In moderate inversion V(R1) read 1.046 to 1.141 times VT ln 8 in the PTAT core's own signoff run (``doc/layout.rst``), and R1 and R2 are set from whole-circuit simulation.
   * - Widlar diode and M2
     - Widlar mirror M1, M2 on the simple mirror M3, M4, with no follower or cascode described
     - M1's drain drives the follower MF, whose source is ng, and the NMOS cascode MC sits on M2's drain
     - With a plain diode M1 leaves saturation at fast_hot, and M2's drain would follow the supply through one PMOS diode.
   * - Mirror lengths
     - not given
     - Every PMOS of the core mirrors, the start-up's sense device MK and the summing copies uses 16 um fingers at L = 16 um, and the PTAT core is cascoded by MC. The buffer's own mirror is 6/6 um and its bias copy M8 is 8/4 um.
     - Line regulation at 1.2 V. With 8/8 um mirrors a supply sweep of the core alone gave 26.6 to 30.5 mV/V against the 30 mV/V limit, and 16/16 um gave 20 to 23 mV/V. The PMOS mirrors are not cascoded because the summing copies have only 0.33 V across them at 1.08 V, code 30 and slow_hot_fastres. Fingers stay at 16 um because the kit's lv PMOS model carries about half the current per micron in a 64 um finger.
   * - Output
     - the voltage across R3, no buffer
     - two-stage Miller OTA with an NMOS input pair, in unity gain from vtap to vref, driving 10 pF, with MH holding it off until the core runs
     - The pin drives 10 pF and whatever current its load draws, which the ladder tap, about 130 kOhm above vss at code 14, cannot supply without moving.
   * - Temperature range
     - not given
     - -40 to 125 C
     - Automotive grade. The hot end needs the follower MF for M1's drain-source voltage, M5 at 8/2 um with the floor sink MFL so that Vgs5 stays above 80 mV at 125 C, and a start-up injector that turns off to a residual of a few nA at 125 C.
   * - Supply
     - reviewed against a target of at most 1 V and under 1 uW
     - 1.08 to 1.32 V, supply current in the table of electrical characteristics
     - The reference serves the chip's 1.2 V domain. Power is not a target of this design, which drew 23.2 uA at tt in the CI run on a fresh clone of 5a9e7e3.
   * - Trim
     - none described
     - 5 bits on pins, 32 taps at a constant ratio of 1.0079, trim_en low for the one measurement at 27 C
     - The untrimmed output spread from -12.2 to +10.5 % over the corners, both supply ends and 3 sigma of mismatch in the CI run on a fresh clone of 5a9e7e3, mostly through the kit's threshold corners acting on Vgs5. A constant ratio keeps every step at 0.79 %, under the 0.8 % limit, while the 32 codes cover the spread. Codes 1 to 30, which the procedure uses, reach the low edge of the band at fast_hot_lowsupply_slowres and 1.08 V (-12.18 %) with no code to spare, and the procedure refuses a part beyond it.
