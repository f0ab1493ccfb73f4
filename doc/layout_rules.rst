Layout rules measured by the project
====================================

Two rules of the kit's "SG13G2 Layout Rules" are measured by a script of the project's own. LU.b (section "Additional Rules for Substrate and NWell Ties") bounds the distance from N+ Activ outside a well to a substrate tie, and the wide-line rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR (sections "Metal1", "Metal(n=2-5)" and "TopMetal2") set the space beside a wide line. Note that the layout rules leave latch-up rules unchecked by default.

Use
---

::

    tclsh layout/rules.tcl build/layout/ptat_core.gds ptat_core
    make rules

The geometry runs in ``layout/rules.py`` under the Python interpreter named by ``PYTHON_EXE``, or ``python3``, which must carry KLayout's ``klayout.db`` module. ``make rules`` measures every block of ptat_core, startup, ntat_core and sum_trim whose GDS is in ``build/layout``, keeps each block's figures in ``build/layout/BLOCK.rules.txt``, and fails when no block is drawn or any block has a violation.

Figures
-------

Every figure is printed as ``name = value``. The script exits with 0 whenever it could measure, violations included.

========================  =============================================================
Figure                    Meaning
========================  =============================================================
lub_violations            N+ areas outside a well with any part farther than 20 um from a substrate tie
lub_far_um                largest distance from a point of such N+ to the nearest tie (0 without such N+)
wide_space_violations     sum of the six wide-space counts below
wide_space_metal1         places that break M1.e or M1.f
wide_space_metal2 to 5    places that break Mn.e or Mn.f on that layer
wide_space_topmetal2      places that break TM2.bR
rule_violations           lub_violations plus wide_space_violations
========================  =============================================================

A place is one merged region of the marker edge pairs, so two wide lines too close count once. The script fails (exit 1) when the GDS is missing or cannot be read, the cell is not in it, N+ lies outside a well with no substrate tie anywhere, or the measurement exits with an error or prints a line that is not an expected figure.

Layers and derived layers
-------------------------

Only the drawing datatypes are read, through the whole hierarchy below the named cell.

============  ======  ==========  ======
Layer         GDS     Layer       GDS
============  ======  ==========  ======
Activ         1/0     Metal1      8/0
nSD           7/0     Metal2      10/0
nSD block     7/21    Metal3      30/0
pSD           14/0    Metal4      50/0
NWell         31/0    Metal5      67/0
PWell         46/0    TopMetal2   134/0
PWell block   46/21   IND         27/0
============  ======  ==========  ======

The derived layers follow the layout rules' section "Special Layer Configuration", with the cell's extent grown by 1 um standing in for the chip:

- PWell is everything outside NWell and PWell block, plus PWell drawn.
- nSD is everything outside pSD and nSD block, plus nSD drawn, so Activ without pSD is N+.
- N+ Activ outside a well is Activ and nSD and PWell.
- A substrate tie is a merged Activ and pSD shape lying wholly inside PWell. P+ Activ in NWell is no tie.

Method
------

For LU.b the ties are cut into convex pieces, and each piece is grown by 20 um with square corners and then rounded with the same radius, which is its sum with a disk. Every N+ area left partly uncovered is a violation. The arcs have 256 points, so a distance along a diagonal comes out long by under 0.01 %. The largest distance is found by doubling the radius from 1 um and then by bisection to one database unit.

For each wide-space rule the wide part of a layer is what survives shrinking by half the width limit and growing back, so a line of exactly the limit is not wide. The wide part is checked against the whole layer for a projected space below the limit over a parallel run longer than the run limit. Markers of TM2.bR wholly inside IND are dropped, as the rule's note requires. TopMetal1 has no wide-space rule. Bent (45 degree) lines get no rule of their own here (M1.i, Mn.i).

Tests
-----

``tests/test_rules.tcl`` builds each layout at test time from a list of boxes in ``tests/cases/rules_*.txt`` with ``tests/gds.tcl`` and checks the figures on both sides of every limit: LU.b at 19.9 and 20.1 um along an axis and 19.8 and 20.2 um on a diagonal, Metal1 at 0.21 and 0.23 um, a run of 0.9 and 1.1 um, widths of 0.30 and 0.31 um, Metal2 at 0.23 and 0.25 um, the 10 um rule at 0.59 and 0.61 um and with a run of 9.5 um, and TopMetal2 at 4.9 and 5.1 um with runs of 60 and 45 um. It also covers a guard ring in a subcell, N+ and P+ inside a well, the worst of several N+ areas in both orders, and the refusals listed above.
