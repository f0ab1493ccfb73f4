Design notes
============

Each entry is a failure met while building the reference, with its cause and the fix that is now in the design.

Start-up held the core off at -40 C
-----------------------------------

The first start-up injected into ng. A ``.dc temp`` sweep of the core alone at tt fell into a state with ng high, d1 near 0 V and no PMOS current. The cause is the cascode MC, whose gate sits on d1. With d1 low, MC is off, so M2 cannot pull pg down and M3 never feeds d1, while the injected current keeps ng up. The injection now goes into d1 itself. A high d1 turns on the follower, the cascode and both Widlar devices together, so no state holds with the injector on. The start-up block therefore has a d1 port in place of ng, and ptat_core exports d1.

M5 in moderate inversion gave no NTAT slope
-------------------------------------------

In a ``.dc temp`` sweep of the core alone with M5 at 1/4 um and a PTAT bias, Vgs5 stayed at 364 to 377 mV from -40 to 125 C, because the rising bias cancelled the falling threshold. M5 was then made 16/2 um in weak inversion, and later 8/2 um, which with the floor sink keeps Vgs5 at 81.8 mV or more at the corners (tc bench, vgs5_min_mv).

Line regulation at the limit with 8 um PMOS
-------------------------------------------

With every PMOS mirror at 8/8 um, a supply sweep of the core alone gave line regulation at 26.6, 30.5 and 28.5 mV/V at tt, slow_cold and fast_hot. Two terms dominate. The summing copies see the whole supply change across their drains, and M3 sees it while M4, a diode, does not, which moves I_P by 1/ln 8 of the mismatch. Every PMOS in the core, the start-up sense device and the summing copies is now 16/16 um, which gave 20 to 23 mV/V in the same sweep. With the buffer and the extracted blocks, line regulation reads 17.8 to 27.5 mV/V over the five corners in the CI run on a fresh clone of 3ab0689.

Gate fingers moved the output by 5 %
------------------------------------

The first unit counts (R1 of 28 units, R2 of 80 units, now 31 and 78) were found with M5 drawn as one finger. Drawing M5 as two fingers of 8 um raised Vgs5 by 16 mV and the output at code 14 from 604 to 634 mV in an operating point of the whole reference at tt. M5 is back to one finger, and any later change to M5's drawing must be followed by a new unit count.

Buffer offset from a low first-stage gain
-----------------------------------------

The lv NMOS has an Early voltage of only 1.5 to 3 V at 4 um, so the first stage gains about 33 and in the buffer's own unity-gain bench the first cut sat 73 mV below the mirror node, a 2.2 mV systematic offset. The second-stage PMOS is now 15 times the mirror's width over length with the same 2 um fingers, and the systematic offset is under 0.11 mV at every corner.

Buffer bias currents 70 % high
------------------------------

A 16 um single-finger NMOS carries 1.8 times the current per micron of a 2 um finger. The bias diode, tail and sink now use the same 2 um fingers, which brought the buffer to 10.9 uA.

Buffer offset spread and phase margin
-------------------------------------

The first input pair and mirror gave a 3-sigma offset of 2.84 mV over ten mismatch seeds of the buffer's own bench. The pair is now 36/4 um and the mirror 6/6 um, for 1.33 mV. The larger mirror cost about 5 degrees of phase margin through its pole, which the zero resistor recovered when it went from 20 to 30 kOhm.

Command benches see only their listed cells
-------------------------------------------

A command bench gets only the cells named in its ``cell`` key in ``$SIGNOFF_NETLIST``, and signoff refuses the figures of a bench that never reads it. The whole-circuit command benches (trim, tc and the three loop benches) list every leaf as an array. The trim logic benches run the gate-level Verilog in Icarus, and under signoff they first write the SPICE view of those gates again and fail unless it equals the trim_decode that signoff hands over. The flow bench has no ``cell`` key, because its figures belong to the flow's own synthesis of the RTL.

The trim logic goes through stock writers
-----------------------------------------

Yosys maps ``rtl/trim_decode.sv`` to kit cells and writes ``build/logic/trim_decode.v``, which the logic benches run with the kit's Verilog cell models. OpenROAD reads the same netlist and writes the SPICE view with ``write_cdl``, taking each cell's pin order from the kit's CDL, which matches the kit's SPICE cells, so no hand-written converter sits between the views. A netlist read from Verilog has no supply ports, so the script adds VDD and VSS as ports before writing. OpenROAD lists the pins in name order with the supplies last, and the ``xdecode`` instance in ``spice/kulsumref.spice`` follows that order, which a test holds. The flow's own ``6_final.cdl`` was not used, because it comes from a second synthesis with added port buffers and would put a place-and-route run in front of every simulation. The routed trim logic is therefore not the netlist that the whole-circuit benches simulate, which matters once trim_decode gets a layout of its own in signoff.

Noise from the rppd resistors
-----------------------------

The noise bench also runs ``.noise`` on one ladder unit on its own. It gives 1.28 uVrms from 10 Hz to 100 kHz at 27 C, which is 4kTRB for 991 Ohm, so the rppd model does make thermal noise in the same run as the output figure.

Operating points need gmin stepping
-----------------------------------

Plain Newton iteration never found the operating point of the whole circuit, so every point went through gmin stepping, and one of them took 24 s. The trim, tc and ladder decks set ``.options noopiter``, which goes to gmin stepping at once and cut a trim run from 70 s to 22 s with the same results. While solving, the rppd ladder units print "voltage is greater than specified by vmax" warnings, and the final points are normal.

A failed operating point passes unseen
--------------------------------------

When ngspice cannot solve an operating point it falls back to a transient one and goes on, and a run that did so is still accepted by signoff. The command benches and the post-scripts of the line and ladder decks scan the ngspice log and fail on that fallback and on other solver trouble.

The first trim range fell short at the crossings
------------------------------------------------

With a uniform ladder of 133 whole units and one unit a code, the largest step sat at code 0 and set the range. Across the five corners and both supply ends the untrimmed output spanned a ratio of 1.24 (ss with bcs passives at 1.32 V to ff with wcs passives at 1.08 V), and 3 sigma of mismatch added about 2.6 %, while the uniform ladder with a step no larger than 0.8 % reaches at most 1.237 from code 1 to code 30. The ladder now steps by a constant ratio of 1.0079. It has 117 whole units, one unit cut to the fraction of its 117.6-unit base and 31 segments cut to length, each 0.79 % of the tap below it. Code 30 then lies 1.0079^30 = 1.266 above code 0. ``xschem/gen_sum_trim.tcl`` draws the ladder and writes the tap of every code into ``trim/ladder_taps.tcl``, and the trim procedure takes its ratios from that table. The rppd end resistance is about 35 Ohm at every resistor corner, so a cut segment keeps its ratio to a whole unit to better than 0.001 % of a step.

PMOS fingers wider than 20 um are modelled wrongly
--------------------------------------------------

A candidate with every mirror PMOS drawn as one 64 um finger seemed to meet every row with room. On the kit's lv PMOS model at 27 C, Vgs 0.65 V and Vds 0.6 V, the drain current per micron of one finger is 0.235 uA at 16 um, 0.231 uA at 20 um, 0.194 uA at 32 um and 0.107 uA at 64 um, while four fingers of 16 um carry 0.235 uA per micron. The wide single finger therefore copied at about half its drawn width, and the good figures came from that. Every PMOS of the core mirrors, the start-up's sense device and the summing copies now uses 16 um fingers. The lv NMOS has the opposite trend in weak inversion (0.71 uA per micron at 1 um fingers to 1.26 at 64 um at Vgs 0.45 V), so the Widlar pair, the cascode and the floor sink keep one finger width each.

A larger Widlar pair and mirror slowed start-up past its limit
--------------------------------------------------------------

The Widlar pair was made four times larger (units of eight 10 um fingers at 8 um) to take the mismatch from 0.41 % to 0.30 % at tt, and the mirror unit was drawn as four 16 um fingers at 24 um for line regulation. Together they put about 45 pF of gate on ng and 50 pF on pg, which the core charges with its own 1 to 2 uA. Start-up then took 19 to 28 us at the corners against 20 us, and the PTAT loop fell to 53.9 deg at tt. The mirror unit is now two 16 um fingers at 16 um, about a third of that gate area, which brought start-up under 11 us in a scratch transient of the schematic at eleven corner and supply cases at the time (15.8 us at worst now, slow_cold, -40 C, 1.32 V, in the CI run on a fresh clone of 3ab0689). The larger pair stays. The price is line regulation, whose worst case at slow_hot_fastres and code 30 rose from 24.0 to 28.7 mV/V in that scratch sweep (27.5 mV/V in the CI run on a fresh clone of 3ab0689), because the summing copies run closer to the edge of saturation with 0.33 V across them at 1.08 V. The 25 mV/V aimed for as room below the 30 mV/V limit is therefore not reached, and the figure is held by the line bench on the extracted blocks.

The dominant pole of the PTAT loop moved
----------------------------------------

With the larger gate area on pg and ng, a larger capacitor on d1 lowered the phase margin of the PTAT loop instead of raising it: 36 by 36 um gave 54.6 deg at slow_cold and 44 by 44 um gave 52.6 deg. The gate area now sets the dominant pole, and the capacitor on d1 adds a second one. C1 is now 12 by 12 um, which gives 67.8 to 74.2 deg over the five corners on the schematic.

The start-up output followed the supply ramp
--------------------------------------------

During the ramp the buffer has no bias, because its bias mirror hangs from pg, and its output PMOS pulled vref up with the supply to 130 to 140 % of its final value. When the bias arrived the output fell to 42 to 70 % before it settled. A small PMOS MH now holds the first-stage output at vdd, and so the output stage off, until the detector of the running core releases it through run (entries below). It was released by s at first, and s was a port of the start-up block for it.

The NTAT core started last
--------------------------

With the injection into d1 alone, the NTAT core only began once the PTAT mirror was up, and its own loop then took 5 to 6 us more at slow_cold. A second injector MI2 from the same diode now charges d5 while s is low.

One long pull-down lost to the sense copy when fast and cold
------------------------------------------------------------

With a single 0.15/40 um pull-down on s, the pull-down at ff, -40 C and 1.32 V carried about as much as the sense copy of the running core, so s sat at mid-supply and the injector stayed partly on. Line regulation in that case read 120 to 150 mV/V. Two pull-downs in series halve its current, and line regulation there reads 15.1 mV/V.

Start-up ideas that were dropped
--------------------------------

Three further changes were tried in scratch transients and dropped. A pull-down on pg, driven from the injector through a small mirror, sped up the core at slow_cold but its off-state leakage at 125 C (the lv NMOS leaks about 48 nA per micron at ff and 125 C) raised the output by 1 to 2.6 %, and by pulling pg away from vdd it turned the sense copy on during the ramp. An inverter pair behind s removed a slow middle state at slow_cold, but at fast_hot the sense trips on leakage during the ramp, the buffer is released early and the output dipped by 73 %. A capacitor on s held the injector on at the hot corners but left the core in a wrong state at -40 C and 1.32 V.

Tap switch leakage widened the steps at the group boundaries
------------------------------------------------------------

At fast_hot the steps that cross a coarse group (codes 7 to 8, 15 to 16 and 23 to 24) read 0.7958 %, against 0.789 % elsewhere, with 2 um PMOS and 1 um NMOS switches. The off switches' leakage pulls the bus of the selected group. Switches of 1 um on both sides bring the worst step to 0.7939 %. Switches at 1 um length did worse, at 0.798 %.

A reference that never started read as settled
----------------------------------------------

With the start-up injector's gate on vdd (the planted start-up fault), the PTAT core stays off at -40 C and the output sits flat at 320 to 385 mV at tt. The start-up row measures settling against the output's own level at the end of the transient, so a flat output reads as settled at once and the row passed. A row of the project's own, startup_level, now holds the output at code 14 at the end of the start-up transient between 510 and 690 mV (600 mV +-15 %, which holds the untrimmed spread of -11 to +11 % with room) at every corner and at both temperature and supply ends. The planted fault is caught by that row.

The summing copies were fitted at the wrong drain voltage
---------------------------------------------------------

The model's first fit took the copy ratios a and b from sum_trim with one copy fed at a time. With half the current the ladder top sat near 0.34 V in place of 0.68 V, the copies had more voltage across them and each carried about 0.35 % more than it does in the running circuit. The model then read 1.4 to 1.9 mV above the transistors at tt. The next fit fed both copies together in three splits of the same total (the PTAT share at 80, 100 and 120 %), so that the top stayed at its own level, and took a and b from a least-squares fit over the three points. The model then sat within 0.7 mV of the transistors at tt.

Once the copies had moved into the cores, the splits were dropped in the change that fitted the floor sink's share against temperature. The model bench now runs both cores with the start-up as the top level places them, and voltage sources hold the drains of MA and MBN at the level of the ladder top, the mean of the whole circuit's top at 27 C at the two supply ends. Over the temperature sweep a is the least-squares ratio of MA's current to I_P, and b comes from one least-squares fit of MBN's current against Vgs5 / (78 RU) and the floor sink's current, so each copy is fitted at its own drain voltage in the running circuit. In the CI run on a fresh clone of df779eb the model sits within 0.19 mV of the transistors at tt, with blocks 1 to 4 extracted.

The Widlar slope factor needs a curvature term
----------------------------------------------

With n(T) = V(s2) / (VT ln 8) fitted as a straight line to the core table of the model bench at tt, the fit missed by up to 0.54 % at the ends of the sweep, and a scratch fit of the whole model to the same tables missed the transistors by up to 2.1 mV at 125 C. n(T) now has a square term, which leaves 0.06 % in the same table.

The output lifts during the supply ramp and falls back
------------------------------------------------------

During the ramp the output rises, falls back and only then rises to its final value. The cause is the buffer. The hold device MH holds stage1 at vdd, and stage1 carries the ramp through the 3 pF Miller capacitor onto vref (a ratio of about 0.24 against the 10 pF load), while nothing pulls vref down, because the sink M7 takes its bias from pg and the core has not started. Once the core runs, M7 discharges vref to 0 V while s still sits below what releases MH, and only then does the buffer take the output up. The tap itself also dips at -40 C: the injection diode MD (4/1 um) drives d1 to 0.72 V against 0.52 V settled, ng follows through MF, and when s cuts the injector M1 sinks more than M3 gives, so d1 collapses and the core climbs back slowly with the injector partly on. The row startup_rise_once (a fall of at most 5 % of the final value after the output first passes 10 % of it) and startup_excursion, which now covers the whole power-up, are therefore not met and stand in the pending list.

Four ways of holding the output at vss were tried in scratch transients of the start-up deck on the schematic, code 14, every corner at both temperature and supply ends.

#. An inverter from s (MHP 1/1 um pull-up, MHN 0.5/8 um pull-down gated by s) makes hold, a second inverter makes run, hold drives a 1/1 um NMOS from the output to vss and run drives MH, with 0.3 pF (CS) on s and MD at 2/2 um. The largest fall after 10 % was 3.0 % and start-up took up to 14.1 us. This version was drawn and extracted, but in the whole circuit the operating points at slow_cold (ss, -40 C) then failed: gmin and source stepping failed and ngspice fell back to transient operating points in the line, ladder, loop and noise benches and in the start-up bench's own operating point, and points that did solve put vref at -6 mV or 0.32 V with the tap at 0.58 V. With hold tied to vss in the netlist the same operating points solved. MHN at 0.15/20 um or 2/0.5 um solved one scratch deck and failed another, and 2/0.5 um released the output early at 125 C (falls of 10 to 21 %).
#. The pull-down of hold gated by vdd in place of s (0.15/20 um, like MB) solved the operating points, but hold rose only once the ramp passed the PMOS threshold, so the output lifted first and fell by 11 to 13 % at -40 C.
#. A 100 kOhm rppd pull-down of hold solved the operating points and let the output fall by 33 to 58 %.
#. hold from a mirror of the injection current (a copy of MD into a diode-connected NMOS, mirrored onto the output) fell by 27 to 47 %, because the injection does not flow early in the ramp.

The design kept the start-up as it was at that time, with the two rows open. The hold that replaced it is described in the next entries: its DC state depends on the core's current and not on s, so it adds no operating point.

CI ran past 30 minutes
----------------------

With the model and flow benches added, ``.ci/run`` on a fresh clone of 88e5882 took 42.5 minutes. The spec rows took 18 minutes and the planted faults 20 minutes more. The start-up fault runs the start-up bench under 20 conditions on the 2 cores that signoff gives each fault. In scratch runs of the start-up deck that the CI run of 88e5882 wrote at ss, -40 C, 1.32 V, with code 1 alone, the rusage of one (reltol relaxed to 1e-3 for the trial) put 49 of its 55 s into factoring a matrix that grows from 26,551 to 118,853 non-zeroes as it factors. With KLU the same 50 us took 4.9 s in place of 101 s at the project's reltol of 1e-4, and the settling time and final value agreed to 6 digits. The transient decks (start-up, start-up residual, supply current, the PTAT core's block bench and the model bench's start-up) now set ``klu``. KLU is not set for the whole run: with it, the NTAT loop bench at tt (then with ``noopiter`` and ``rshunt``) failed gmin stepping and fell back to a transient operating point, and without those options it ran for more than 2 minutes before it was stopped, against 85 s with the default solver.

The loop bench found the core switched off
------------------------------------------

In scratch runs of the loop-gain decks on the extracted blocks as at 88e5882, with ``noopiter`` and 1 TOhm from every node to ground (``rshunt``), as in the trim bench, the NTAT loop's operating point at tt took 3 s in place of 85 s with the same phase margin. At slow_cold, however, the PTAT loop deck then failed gmin and source stepping, and the transient operating point that ngspice fell back to had the PTAT core in its zero-current state: the loop gain read 0.00015 at 1 Hz, which the phase-margin measurement refuses. ``rshunt`` alone fell back to a transient operating point at slow_cold as well. The loop deck therefore starts from Newton as before, which solves at the five corners. Where Newton ends in a transient operating point, as at the crossing ss, -40 C, 1.08 V with bcs passives after a singular matrix, the bench runs the deck once more with ``noopiter`` and ``rshunt`` and prints ``stepped_op = 1``. At that crossing, in the crossings run at 02f3e90, the second attempt solved by source stepping with a loop gain of 28.7 dB at 1 Hz and a phase margin of 77.3 deg (``doc/crossings.rst``).

The rppd model warns in the drift sweep
---------------------------------------

The drift bench's log at tt on the schematic holds 284 OSDI warnings "V(i1,c) voltage is greater than specified by vmax" and the same for i2, one pair for each of 142 rppd units: every unit of R3, the ladder's segment and fine units and two units of R2. They come from the temperature sweep alone. The operating point at 27 C gives none, and neither do operating points solved from the start at -40 C and at 125 C. A sweep that starts at -40 C gives all of them at its first point and none after it, one that starts at 125 C gives 457, and one at 27 C alone gives none. The kit's rppd card sets no vmax, so the r3_cmc default of 9.9e9 V applies, and a card of the same model with vmax set to 0.5 V warned with 0.6 V across a unit and not with 0.4 V. The warnings therefore come from a Newton iterate far from the solution while the sweep solves its first point at a new temperature, and not from a solved point. The solved points bear this out. No node of the sweep lies above the 1.2 V supply, no internal node of an rppd unit lies more than 0.80 V from ground, and the sweep's points at -40 and 125 C agree with the operating points solved on their own at those temperatures within 8 uV on all 2580 nodes (vref within 3 uV). The untrimmed operating point of the trim bench gives 60 of the same warnings during gmin stepping, and its vref agrees within 11 uV with an operating point solved without ``noopiter``, which gives none. The solver-trouble scan therefore does not count these warnings.

The floor sink's share moves with temperature
---------------------------------------------

Since the floor sink MFL copies the Widlar gate ng, its current is no fixed share of I_P. In the model bench's core run at tt in ``make records`` at df779eb, with blocks 1 to 4 extracted, it is 12.4 % of the R1 current at -40 C, 14.2 % at 27 C and 15.8 % at 125 C, because MFL is sized apart from M1. With a fixed share, in an earlier run of the bench, the model missed the transistors by 4.5 mV at -40 C. The share is now a polynomial of second order in temperature, like n(T) and Vgs5. In the same records the model sits within 0.19 mV of the transistors at tt and within 0.14 to 0.58 mV at the other four corners.

A floor sink drawn from the Widlar unit widened the spread
----------------------------------------------------------

The floor sink was a 10/4 um NMOS in ntat_core on the Widlar gate ng. Moved into the Widlar array as two fingers of the Widlar unit (10/8 um, the same W/L), it carries exactly a quarter of M1's current at every corner, while the old device carried 0.15 (ss) to 0.19 (ff) of it at 27 C. The untrimmed output at 27 C, schematic, over the five corners at both supply ends, then spanned -9.0 to +13.0 % in place of -11.0 to +9.8 %. One unit finger gave -13.3 to +8.7 %, and one finger with R1 at 30 units -11.4 to +10.8 %, so the span widened from 20.8 % to 22.0 to 22.1 % whatever the size. The old device's threshold moves more with the corner than the 8 um unit's, so its current fell at ss and rose at ff against the NTAT device's shift, and with the unit that compensation is lost. The correctable range with a spare code at each end is +10.8 to -11.8 %, which would leave about 0.5 % for the mismatch of 20 samples, against 1.8 % before. The sink is therefore drawn as two series stacks of two 10/4 um fingers, one stack either side of M1 in the array. A stack of two 4 um fingers behaves like the old 10/4 um device, and the span is -11.2 to +9.5 % (20.7 %). Two 5 um fingers of 10/4 um in parallel were tried as well and moved the output by -2.9 % through the narrow-width effect.

The start-up did not reach 10 us at the cold corners
----------------------------------------------------

Start-up was aimed at 10 us or less. In the transients of the first way above, on the schematic at slow_cold and -40 C, it took about 14 us at either supply end. At 1.08 V the PTAT core's mirror gate pg, about 17 pF of PMOS gate, fell from 1.03 to 0.58 V between 12 and 17 us while M2 discharged it with about 1.5 uA, and after hold fell the buffer took another 6 us: 3 us for stage1 to slew from vdd down to where M6 conducts and 3 us for the output to slew to its final value, both at the tail current over the Miller capacitor. A pull-down on pg during start-up would overdrive the core (an extra sink equal to I_P drives the PTAT copy to more than twice its final value while it is on), so the output would have to wait for the core to relax as well. The 20 us limit is met, and the aim is left open.

A copy of ng cannot tell a running core when hot
------------------------------------------------

The output hold was first released by a copy of the Widlar gate ng against a small fixed pull-up. On the kit's models a copy as large as one Widlar unit (80/8 um) carries 1.26 uA at ff, 125 C and 1.32 V with ng at 0 V, and 3.4 uA at the running ng of 53 mV, so the copy pulled its node low before the core ran and the hold never engaged when hot. A subthreshold copy gives a ratio of exp(Vgs / n UT) between running and stopped whatever its size, and ng runs at only 44 to 220 mV over the corners. The detector is now MDET (0.3/3 um) with its gate on d1, which sits at 0.34 to 0.58 V in operation and near 0 V with the core stopped. Its leakage at ff and 125 C is about 4 nA against a pull-up of tens of nanoamps.

The hold let go when d1 dipped after the injection
--------------------------------------------------

With the detector on d1, a pull-up of one 0.15/40 um PMOS (about 100 to 200 nA) and 0.15 pF from vdd to hold, the output fell by 12.8 % at tt, -40 C and 1.32 V and by 41.8 % at ff, -40 C and 1.32 V in the start-up deck on the schematic. When s cut the injection, d1 dropped from 0.6 to 0.2 V for about 2 us while ng was still high, the detector let go, and hold rose again and pulled the output down. Three 0.15/40 um PMOS in series (about 50 to 70 nA) and 20 by 20 um of MIM from vdd to hold make hold rise slowly after a release, while the detector discharges it at microamps. The largest fall after 10 % was then 0.99 % over the twenty corner, temperature and supply cases, codes 1, 14 and 30, and start-up took 4.3 to 12.2 us after the ramp. With 28 by 28 um the start-up transient at tt, -40 C, 1.32 V and code 14 stopped with "timestep too small" at 2.88 us, and it ran with 10 by 10 um, 20 by 20 um, or with trapezoidal integration, so the capacitor stays at 20 by 20 um and the deck keeps gear integration.

The hold must engage from the first millivolts of a ramp
--------------------------------------------------------

A pull-up PMOS conducts only once vdd passes its threshold, and before that the first stage was not held, so the output PMOS pulled vref to 0.24 to 0.31 V while vdd rose through 0.5 to 0.8 V at the hot corners. The MIM capacitor from vdd to hold makes hold follow the supply from 0 V, and the output stays below 27 mV through the ramp.

The start-up deck's operating point failed with KLU
---------------------------------------------------

With the new hold, the operating point at code 14 that the start-up deck solves after its transient failed gmin and source stepping at slow_hot_fastres, -40 C and 1.08 V with KLU, and the transient operating point that ngspice fell back to put every node at 0 V. The default solver solved it on the schematic, but on the extracted blocks one operating point took 15 minutes with it. The deck now keeps KLU and adds 1 TOhm from every node to ground (``rshunt``), as the noise deck does, and every operating point then solves on the schematic and on the extracted blocks.

A slow pd edge drew more than the running current
-------------------------------------------------

When pd rises in operation the supply current should not rise above the running current, but for a few tens of nanoseconds it does. Four versions were run in the power-down deck on the schematic, with pd driven through 1 kOhm with a 100 ns edge.

#. Inverters of 1/0.5 and 0.5/0.5 um for pd_n, the NMOS clamps and a 0.3/0.5 um s clamp on pd, and MD's series switch on pd_late: 34 to 53 uA against 20 to 31 uA running. The inverters' crowbar current and the injectors, which opened as s fell while MD's switch was still closed, made the peak.
#. The NMOS clamps on pd_late after a second inverter, and the output hold MO behind an inverter from run, so that MH turns the output stage off before MO pulls: 33 to 71 uA, because both inverters passed slowly through their crowbar region.
#. Inverters of 0.3/2 and 0.15/2 um, a 0.15/4 um s clamp on pd_late and MD's switch on pd itself: peaks of 1.05 to 1.47 times the running current. The supply current of every PMOS that reaches vdd, saved around the peak, showed the hold pull-up MHC (0.5/1 um) fighting the detector MDET for up to 15 uA while d1 was still up, and the pd_late inverter's crowbar current. This version also broke the power-up: MO's gate behind the inverter lagged vdd below 0.5 V, and the output rose by 11 to 19 % during the ramp before it was pulled down again, so MO is back on hold.
#. The d1 and ng clamps on pd itself, so that the detector lets go before MHC pulls hold up, MHC at 0.15/2 um and the pd_late inverter's PMOS at 0.15/4 um: peaks of 0.97 to 1.37 times the running current over every corner at both temperature and supply ends, the largest at -40 C and 1.32 V, and 1.07 at tt and 27 C. What is left is the charge that MPC and MPNC put on pg and png and the pull-up of hold, while the core still draws its full current.

The fourth version is in the design, and the row stays open with its figure in the pending list.

The loop-breaking sweeps fell back at ss and -40 C
--------------------------------------------------

The first point of the sweep with s forced fell back to a transient operating point at ss, -40 C and 1.08 V, with either resistor corner. Setting ``gmin=1e-13`` alone solved the wcs case but not the bcs one. With ``gmin=1e-13`` and 1 TOhm from every node to ground (``rshunt``), as in the noise deck, every sweep at the five corners, both temperature ends and both supply ends solved without a fallback.

Start-up did not reach 10 us at the slow corners
------------------------------------------------

With the detector hold, start-up after the ramp takes 12.2 us at slow_cold, -40 C and 1.08 V and 10.3 us at slow_hot_fastres, -40 C and 1.08 V, and 4.3 to 9.9 us elsewhere (start-up deck on the schematic). At -40 C the core takes about 8 us to settle after the injection is cut, because pg carries about 17 pF of PMOS gate that M2 discharges with its own 1.5 uA. The 20 us limit is met, and the 10 us aim is met at every corner but these two cases.

A fast supply dip moves the output through the buffer
-----------------------------------------------------

A dip of the supply from 1.32 V to 0.9 V or 0.6 V for 4 us, with 1 us edges, moved the output by 30 to 60 % down and 16 to 63 % up on its return, in scratch transients on the schematic at tt, ss and ff at -40 and 125 C. The core kept running through both dips (d1 and the tap moved by less than 2 %), so hold stayed low and the hold did not act. The output follows the supply through the output PMOS M6, whose gate stage1 lags the supply by the time the first stage needs to move the Miller capacitor, so this is the buffer's supply rejection at high frequency. Dips to 0.3 V and to 0 V stopped the core and ran the power-up sequence again, and the output then rose once (a fall of 0.26 % at most, settled in 5.7 to 17.0 us after the supply returned).

The clamps' leakage lowered the drift when hot
----------------------------------------------

With the power-down devices in place the drift at fast_hot fell from 112.3 to 80.8 ppm/C, and at tt from 31.0 to 26.2 ppm/C, in the drift bench on the schematic. The clamps of d1 and d5 (MD1C and MD5C, 0.15/0.5 um NMOS) are off in operation, but at ff and 125 C their leakage takes a few nanoamps from M1's drain and from M5's bias, which lowers the output at 125 C. With MD1C left out of a scratch copy the drift at fast_hot read 100.0 ppm/C, with MD5C left out 91.0 ppm/C, and leaving out any other new device moved it by less than 1.2 ppm/C. The stretch row of 100 ppm/C is therefore met through leakage that depends on the corner, and not through a change of the PTAT and NTAT weights.
