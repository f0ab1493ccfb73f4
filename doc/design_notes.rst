Design notes
============

Each entry is a failure met while building the reference, with its cause and the fix that is now in the design.

Start-up held the core off at -40 C
-----------------------------------

The first start-up injected into ng. A ``.dc temp`` sweep of the core alone at tt fell into a state with ng high, d1 near 0 V and no PMOS current. The cause is the cascode MC, whose gate sits on d1. With d1 low, MC is off, so M2 cannot pull pg down and M3 never feeds d1, while the injected current keeps ng up. The injection now goes into d1 itself. A high d1 turns on the follower, the cascode and both Widlar devices together, so no state holds with the injector on. The start-up block therefore has a d1 port in place of ng, and ptat_core exports d1.

M5 in moderate inversion gave no NTAT slope
-------------------------------------------

In a ``.dc temp`` sweep of the core alone with M5 at 1/4 um and a PTAT bias, Vgs5 stayed at 364 to 377 mV from -40 to 125 C, because the rising bias cancelled the falling threshold. M5 is now 16/2 um in weak inversion. Vgs5 is then 150 mV at 27 C with a slope of about -0.7 mV/K, and it keeps 48 mV at fast_hot.

Line regulation at the limit with 8 um PMOS
-------------------------------------------

With every PMOS mirror at 8/8 um, a supply sweep of the core alone gave line regulation at 26.6, 30.5 and 28.5 mV/V at tt, slow_cold and fast_hot. Two terms dominate. The summing copies see the whole supply change across their drains, and M3 sees it while M4, a diode, does not, which moves I_P by 1/ln 8 of the mismatch. Every PMOS in the core, the start-up sense device and the summing copies is now 16/16 um, which gave 20 to 23 mV/V in the same sweep and 20.2 to 25.3 mV/V with the buffer in the signoff run.

Gate fingers moved the output by 5 %
------------------------------------

The unit counts (R1 of 28 units, R2 of 80 units) were found with M5 drawn as one finger. Drawing M5 as two fingers of 8 um raised Vgs5 by 16 mV and the output at code 14 from 604 to 634 mV in an operating point of the whole reference at tt. M5 is back to one finger, and any later change to M5's drawing must be followed by a new unit count.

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

A command bench gets only the cells named in its ``cell`` key in ``$SIGNOFF_NETLIST``. The whole-circuit command benches (trim, tc and the three loop benches) list every leaf as an array, and the trim logic benches read the trim decoder back from that netlist, so the figures belong to the netlist that signoff hands over.

Noise from the rppd resistors
-----------------------------

The noise bench also runs ``.noise`` on one ladder unit on its own. It gives 1.28 uVrms from 10 Hz to 100 kHz at 27 C, which is 4kTRB for 991 Ohm, so the rppd model does make thermal noise in the same run as the output figure.

Operating points need gmin stepping
-----------------------------------

Plain Newton iteration never found the operating point of the whole circuit, so every point went through gmin stepping, and one of them took 24 s. The trim, tc and ladder decks set ``.options noopiter``, which goes to gmin stepping at once and cut a trim run from 70 s to 22 s with the same results. While solving, the rppd ladder units print "voltage is greater than specified by vmax" warnings, and the final points are normal.

A failed operating point passes unseen
--------------------------------------

When ngspice cannot solve an operating point it falls back to a transient one and goes on, and a run that did so is still accepted by signoff. The command benches and the post-scripts of the line and ladder decks scan the ngspice log and fail on that fallback and on other solver trouble.
