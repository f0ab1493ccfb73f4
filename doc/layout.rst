Layout
======

Blocks 1 to 4 are drawn by one Magic Tcl script each, ``layout/<cell>.tcl``. A script places the kit's device generators (``magic::gencell sg13g2::sg13_lv_pmos``, ``sg13_lv_nmos``, ``rppd``), each with its own guard ring, and wires them with ``box`` and ``paint``. The device sizes sit in a short table at the top of the script, with the reason for each size as given in the schematic. Placement is computed from that table and from each generated cell's ``FIXED_BBOX``, and every wire starts from a terminal label of the generator (``goto mk/D``), so a change of size moves the wiring with the device. The buffer is not drawn and stays a schematic.

The helpers that more than one script needs are kept in ``layout/draw.tcl``, which every script sources. They cover painting (``rect``, ``wire``, ``square``), cuts and vias (``cut``, ``via``), terminal lookup (``pin``), device generation and placement (``generate``, ``place``, ``shift``), the metal1 strap from a terminal to its guard ring (``ring_strap``), the metal added over the pads and gate straps of a small device (``fill_pads``, ``grow_gates``) and the port label (``port_label``). A block script keeps only the helpers of its own routing.

Drawing
-------

Each device is generated at the origin, mirrored with ``sideways`` where its drain should face the other way, and moved so that its centre lands on the planned point. The generator draws a metal2 strap over every source, drain and gate contact. Nets are routed on metal3, with a single via2 on a strap and a 0.3 um metal3 pad around it. Metal2 is used where a net must pass under metal3. Sources and guard rings that share a net are joined by short metal1 straps.

The generator's labels (D, S, G, B) sit inside the device subcells, so every port of the block is painted and labelled again on metal in the top cell (``label vdd c metal3`` followed by ``port make``). A port that has no label in the top cell is not seen by LVS. A terminal that the generator did not label stops the script with an error in ``pin``.

Magic is run in batch with stdin closed. A script that stops on a Tcl error leaves Magic reading stdin, so with stdin closed it exits, and since the script writes its GDS as its last step, a failed script leaves no GDS behind and ``make`` stops.

Building
--------

``make layout`` builds ``build/layout/<cell>.gds`` for every drawn block, and ``make all`` includes it. The steps are:

#. Magic runs ``layout/<cell>.tcl`` and writes ``build/layout/magic/<cell>.gds`` (about 0.4 s for the start-up block).
#. ``scripts/gds_post.py`` runs in KLayout and writes ``build/layout/<cell>.gds`` (under 1 s).

Magic writes rppd without EXTBlock (111/0), and when it reads the GDS back for extraction it takes an rppd without EXTBlock for plain poly, so LVS finds no resistor. The post-step covers the poly and PolyRes of every resistor by 0.18 um, merges the result, closes gaps under the 0.31 um EXTBlock space, and adds it to the top cell. A block without rppd passes through unchanged. ``tests/test_layout.tcl`` checks the post-step on rppd units drawn by the generator at test time.

``make layout-png`` renders ``doc/layout_<cell>.png`` from the built GDS with ``scripts/layout_png.py``.

Checking
--------

Each drawn block has a signoff configuration of kind analog of its own, ``signoff/<cell>.toml``, with the corners tt, slow_cold and fast_hot and one row on the block alone. It brings the kit's KLayout DRC, LVS by Magic extraction and netgen against ``build/netlist/<cell>.spice``, and capacitance extraction, and the row is simulated on the extracted netlist. A run takes about 8 s for the start-up block. Density and antenna rules are not run on a block.

In ``signoff/kulsumref.toml`` the block's ``[[cell]]`` entry gets ``layout = "build/layout/<cell>.gds"``, and from then on every whole-circuit bench simulates the extracted block. The estimated wire loads (``cparasitic``) are removed from the block's schematic at the same time, because the extraction replaces them. A planted fault that edits a drawn block's schematic must make the same slip in its layout script and rebuild with ``make netlists layout``.

The planted layout fault, ``tests/faults/ptat_r1_one_unit_short.patch``, is an off-by-one in the PTAT core's script that ends R1's series chain one unit early and ties the last unit to the ring like a dummy. The PTAT current would rise by 31/30, and the PTAT core's own ``signoff run`` catches the slip in LVS, where 30 drawn units no longer match 31 in the schematic. The project's own rule measurement runs in ``make check`` through ``make rules``, which fails on any violation. It is not a row of a block configuration, because signoff accepts a command bench's figures only when the command reads the simulated netlist, and the measurement reads the GDS.

The following rules needed care.

.. list-table::
   :header-rows: 1

   * - Rule
     - Where
     - Fix
   * - M1.b, Metal1 space 0.18 um
     - a 0.15 um wide device with full-length gate straps
     - ``polycov 50 viagate 50`` keeps the gate straps to the middle half
   * - M1.b, Metal1 space 0.18 um
     - the gate contacts of a 0.15/0.5 um device, which the generator places 0.14 um from the drain and source metal1
     - ``gate_to_polycont 0.34`` moves the gate contacts out
   * - M1.d and M2.d, Metal1 and Metal2 area
     - drain and source pads of a 0.15 or 0.3 um wide device
     - ``fill_pads`` paints metal1 and metal2 over the pads
   * - M2.d, Metal2 area
     - gate straps of a 0.5 um long device
     - ``grow_gates`` draws both straps on past the guard ring
   * - M2.b, Metal2 notch
     - a wire that overlaps a strap's edge by 5 nm
     - wires on a strap start at the strap's centre line
   * - M2.b, Metal2 space 0.21 um
     - drain and source pads of a 0.5 um wide device beside full-length gate straps
     - the pads grow outward instead of up and down
   * - V2 enclosure
     - via2 on a 0.2 um strap
     - via2 painted as a 0.2 um square centred on the strap
   * - TV1.d, TopMetal1 enclosure of TopVia1 0.42 um
     - a MIM's upper plate taken to a metal5 island on a rail
     - the island sits low on the rail, so that TopMetal1 stays within it
   * - EXTBlock over rppd
     - every rppd drawn by Magic
     - added by ``scripts/gds_post.py``

Start-up block
--------------

The start-up block is 49.5 um wide and 47.9 um high (2372 um2). The top row holds MK (16/16 um, one finger) on the left, a column of MDS (1/4 um), MD, MI (4/1 um each) and MI2 (2/1 um) to its right, and CH (20 by 20 um) on the right. Under a channel of four metal3 tracks (d1, d5, pd, s) run the five 40 um devices, MB[1] over MB[0] and then MU[2], MU[1] and MU[0], with their rings lined up with MK's and the three MU nwells merged. The small devices share one row under a local vdd rail: the pd_n inverter (MPI, MNI), the pd_late inverter (MPL, MNL), MHC, the run inverter (MRP, MRN) and MSC. A bus of five metal3 tracks (pd, pd_n, pd_late, hold, run) runs under that row. Between the long devices and the right edge, a corridor of metal4 lines carries vss, s, pd_n, hold, pd and vdd from one part to another, and its upper end lies under CH. Every device has its own guard ring. MK, MI and MI2 are mirrored so that their drains face right, and the long devices alternate so that every series link stays at one end.

.. image:: layout_startup.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - vdd
     - metal3 rail
     - top
   * - vss
     - metal3 rail
     - bottom
   * - pg
     - metal2
     - left
   * - d1, d5
     - metal3
     - right
   * - pd, pd_n, pd_late, hold, run
     - metal3
     - right

s runs from MK's drain down to its track, with a branch to the lower gate straps of MI2 and MI, and along the track to MB[1]'s drain and down the corridor to MSC's drain. a runs down the left side of the column from MD's drain and gate to the sources of MI and MI2, and a2 joins MDS's drain to MD's source. pd drops on metal4 beside the column from MDS's lower gate strap to its track, and the corridor takes it to the bus. The MB gates are joined on metal2, and pd_n leaves them between the two rows. hold comes from MU[2]'s drain and from CH's lower plate, through a via4 under the plate. CH's upper plate reaches the vdd rail over TopVia1 and a metal5 island. The MU gates drop on metal2 between MNL and MHC to the vss rail. In the row of small devices the drains of each inverter meet between its two devices, and every gate and output drops on metal2 to its bus track. The sources on vdd or vss are strapped to their own rings on metal1. The rings of MD, MI and MI2 hang from MDS's ring, and those of MU[1] and MU[2] from MU[0]'s, so every nwell sits on vdd.

``benches/startup_block.sp`` drives two copies of the block. In the first, pg sits on a diode-connected copy of the core's mirror unit (32/16 um, two fingers) carrying 2 uA, and d1 and d5 are both held at 0.3 V, where MI and MI2 leak most. That is below their lowest running levels, which were 0.388 V on d1 and 0.330 V on d5 at fast_hot and 125 C, 50 us after the end of the supply ramp, in a transient of the whole reference on the schematic. The copy prints the residual injection into d1 (``residual_d1_na``), into d5 (``residual_d5_na``) and their sum (``residual_na``). The row holds the sum, because both currents flow into the core once it runs. In the second copy, pg is pulled to vdd, as the core leaves it with no current, and d1 and d5 are held at 0 V. It prints the injection that starts each core (``inject_ua`` into d1, ``inject_d5_ua`` into d5). Note that pg at 0 V turns MK fully on and stops the injection, so the off state is pg at vdd. pd is tied to vss in both copies, and the outputs pd_n, pd_late, hold and run are left open. s is internal, and its level is printed as ``sense_run_v`` and ``sense_off_v``.

The deck solves its operating points by gmin stepping with 1 TOhm from every node to ground. On the extracted block, a floats between MD and the cut-off MI and MI2 at slow_cold and -40 C. There gmin and source stepping failed, and the transient fallback gave a false residual of 17 nA, against 0.0003 nA on the schematic. The shunts add about 1 pA at a and 0.3 pA at d1 and d5.

The results below come from ``signoff run signoff/startup.toml -j 2`` on the extracted block, at each corner at -40 and 125 C, and from ``make rules``.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - DRC, kit deck
     - 0 errors
     - 0 errors
   * - LVS against the schematic
     - match
     - match
   * - LU.b and wide-metal spacing
     - 0 violations
     - 0 violations, every N+ area within 0.525 um of a tie
   * - Residual injection into d1 and d5, core running
     - at most 10 nA
     - 3.81 nA at fast_hot, 125 C (2.48 nA into d1, 1.33 nA into d5)
   * - Injection into d1, core off
     - reported
     - 0.67 uA (slow_cold, -40 C) to 3.41 uA (fast_hot, -40 C)
   * - Injection into d5, core off
     - reported
     - 0.35 uA (slow_cold, -40 C) to 1.83 uA (fast_hot, -40 C)
   * - s, core running
     - reported
     - within 44 mV of vdd (fast_hot, -40 C)

The planted fault that ties MI's gate to vdd leaves the PTAT core off at -40 C. The start-up row alone would read the flat output as settled, and the project's row startup_level, which holds the output at code 14 at the end of the transient between 510 and 690 mV, catches it.

PTAT core
---------

The PTAT core is 28,084 um2, 265.3 by 105.8 um. It contains every copy of its mirror and of its Widlar gate that sets vref, because the ratios that set vref are mirror ratios (M4 to MA and to MB5 in the PMOS mirror, and M1's gate to the floor sink MFL). The mirror gate pg also leaves the block for two copies whose currents do not set vref, the start-up's sense device MK and the buffer's bias copy M8 (`Matching read from the GDS`_). The mirror row runs along the top, the Widlar array with the floor sink fills the middle, and R1, MC, MS, MF, the power-down devices MCS, MPC, MD1C and MNGC, the detector MDET and C1 share the bottom row. The Widlar array sets the width of the block. Nets run on metal3 across and on metal4 down, and a channel of ten metal3 tracks (d1, ng, d2, s2, pg, vdd, floor, pd_n, pd, hold) under the array carries them to the bottom row and to the left edge.

.. image:: layout_ptat_core.png

The Widlar pair is a 5 by 5 array of units on shared guard rings, every unit drawn in one orientation with eight 10 um fingers at 8 um length. M1 is the centre unit and M2's eight units surround it, so both have their centroid at the centre of the array. The outer ring of the array holds 16 dummies, full units above and below and two-finger units at the sides and corners, with their sources, drains and gates tied to their rings on metal1 and so to vss. Drains and sources of each row are collected on metal3 lines 2.5 um above and below the unit centres.

The floor sink is drawn inside the array. Between M1's column and each of M2's side columns stands a column two fingers wide of 10/4 um fingers, each finger in its own ring of the array's height and in the array's orientation. In M1's row the four places hold the two series stacks, MFL[0] and MFLS[0] left of M1 and MFLS[1] and MFL[1] right of it, so that MFL sits 42.13 um and MFLS 36.73 um either side of M1's centre and both have their centroid at M1's. The other four rows of these columns hold 16 dummies of the same finger, tied like the array's dummies. Every sink finger has the same 0.34 um of diffusion beyond its gate on each side. Each MFL source is joined to the MFLS drain of its stack on metal3, the MFLS sources are strapped to their rings, and the two MFL drains drop on metal4 to the floor track. In M1's row the metal2 gate strap runs through the sink fingers and so gives them ng. In the rows of M2 it would short the dummies' gates to ng, so there it steps up to metal3 over the sink columns. In operating points of the whole reference on the schematics of f4f5c20 at tt, 27 C and code 14, run with ngspice from a copy of the netlist that ``signoff sim signoff/kulsumref.toml idd --corner tt --schematic`` writes and with zero-volt sources on floor, top and the ladder, MFL drew 0.269 uA, 14.2 % of the PTAT current into the ladder and 5.9 % of the ladder current, so it carries about 35 mV of the 592.3 mV of vref. A 1 mV source in series with the gates of MFL and MFLS, a threshold 1 mV higher, moved vref by -0.970 mV in a second operating point (+0.995 mV for 1 mV lower), so a threshold difference between the sink and M1, whose diffusion MFL's fingers do not share, reaches vref almost one to one.

.. list-table::
   :header-rows: 1

   * - Place from the left, M1's row
     - Device
     - Drain
     - Source
   * - outer left
     - MFL[0]
     - floor
     - fm[0]
   * - inner left
     - MFLS[0]
     - fm[0]
     - vss
   * - inner right
     - MFLS[1]
     - fm[1]
     - vss
   * - outer right
     - MFL[1]
     - floor
     - fm[1]

The mirror row has nine 16/16 um fingers of one unit, each with its own ring and all in one orientation with the drain on the left, so that every finger has the same 0.34 um source and drain extensions and the same ring around it. The row is centred over M1 at a pitch of 17.4 um, and every device has its centroid at the row's centre.

.. list-table::
   :header-rows: 1

   * - Place
     - Finger
     - Drain line
   * - 1 and 9
     - dummy, gate, drain and source on vdd
     - none
   * - 2 and 8
     - M3
     - d1, 4 um below the rail
   * - 3 and 7
     - MA
     - top, 2 um below the rail
   * - 4 and 6
     - M4
     - pg, 4 um above the rail
   * - 5
     - MB5
     - d5, 6 um below the rail

The vdd rail runs along the row's centre over every source and on across the full width of the block. The gate of every active finger rises on metal3 to the pg line.

R1 is one rppd array of 35 units. The 31 inner units are joined in series by metal1 links at alternate ends, and two dummy units at each end have both ends tied to the ring and so to vss. MC, MCS, MS, MF, MD1C, MNGC and MDET follow to its right. Their rings stand 1 um apart and are joined on metal1, because rings of unequal height would place their contacts off each other's grid (Cnt.b). MPC follows 2 um further on, with its ring on vdd and its nwell clear of the vss rings. C1 is one 12 by 12 um cap_cmim at the right edge, below the channel. The vss rail is placed 1.5 um below the lowest of C1 and the bottom row's rings.

The power-down devices and MDET sit in the bottom row, beside the arrays and outside them, so the mirror row, the Widlar array, the floor sink and R1 keep their drawing and ``make matching`` gives the same figures. The metal3 line of MC's drains runs on as pgc to the source of MCS, which is turned so that its source faces MC, and MCS's drain rises to the pg track beside its ring. The drains of MD1C and MNGC rise to the d1 and ng tracks beside their rings, and MDET's drain rises to hold and its gate to d1. MPC's source rises to the vdd track and its drain to pg. The gates of MCS and MPC reach the pd_n track, and those of MD1C and MNGC the pd track. The sources of the NMOS devices are strapped to their rings.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd
     - metal3
     - rail along the centre of the mirror row, full width
   * - vss
     - metal3
     - rail along the bottom edge
   * - pg, d1, floor, pd_n, pd, hold
     - metal3
     - channel tracks at the left edge
   * - top, d5
     - metal3
     - drain lines of the mirror row, at the left edge

Besides the rules listed above, four more needed care in this block.

.. list-table::
   :header-rows: 1

   * - Rule
     - Where
     - Fix
   * - M2.b, Metal2 space
     - full-height source and drain straps under the joined gate straps of a multi-finger device
     - ``viasrc 90 viadrn 90`` shortens the straps
   * - M3.d, Metal3 area
     - a metal3 pad that only joins a via2 to a via3
     - 0.4 um pads in place of 0.3 um
   * - M2.d, Metal2 area
     - drain and source pads of MF, 0.5 um wide
     - metal2 grown outward from each pad
   * - M2.b, Metal2 notch
     - metal2 under the via2 where a gate strap steps up to metal3
     - metal2 extended along the 0.2 um strap instead of a square pad

``benches/ptat_core_block.sp`` runs the core alone. A 1 uA current into d1 during the 10 us supply ramp starts it. MA sinks into 0.6 V at top, the level of the ladder top, MB5 into 0.5 V at d5, and the floor sink draws from 0.1 V at floor, as in the whole reference. After 100 us it prints MA's current (``ip_ua``), V(R1) and its ratio to UT ln 8 at the circuit temperature, Vds1, MB5's current (``i5_ua``) and the floor current (``floor_ua``). The bounds of the row were set from the schematic's least and greatest currents over the three corners with the earlier 24 um mirror length (1.306 and 2.884 uA), widened by 5 %. The schematic of f4f5c20, with the present mirror and the power-down devices, gives 1.305 uA at slow_cold and 2.881 uA at fast_hot through MA in ``signoff sim --schematic``, inside those bounds, so they were kept.

The results below come from ``signoff run signoff/ptat_core.toml -j 2`` on the extracted block with the power-down devices, against the schematic of f4f5c20, and from ``make rules``. The currents agree with ``signoff sim --schematic`` at the same corners to four digits.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - DRC, kit deck
     - 0 errors
     - 0 errors
   * - LVS against the schematic
     - match
     - 57 devices and 10 ports match
   * - Area
     - reported
     - 28084 um2
   * - Wiring capacitance
     - reported
     - 1840 fF
   * - PTAT current, MA into top
     - 1.24 to 3.03 uA
     - 1.305 uA (slow_cold), 1.894 uA (tt), 2.881 uA (fast_hot)
   * - MB5 current into d5
     - reported
     - 0.654 uA (slow_cold), 0.948 uA (tt), 1.442 uA (fast_hot)
   * - Floor sink current
     - reported
     - 0.125 uA (slow_cold), 0.256 uA (tt), 0.482 uA (fast_hot)
   * - V(R1) over UT ln 8
     - reported
     - 1.046 (slow_cold), 1.081 (tt), 1.137 (fast_hot)
   * - Vds1
     - reported
     - 566 mV (slow_cold), 485 mV (tt), 391 mV (fast_hot)
   * - LU.b and wide-line spacing, own measurement
     - 0 violations
     - 0 violations, farthest N+ 5.44 um from a tie

In the CI run on a fresh clone of 3ab0689, with all four blocks extracted, the PTAT loop's phase margin is 70.6 deg at tt (70.6 to 76.0 deg over the five corners) and tc_box 31.0 ppm/C at tt. Magic extracts MF with its drain and source swapped, so ``benches/loop.tcl`` matches MF's vdd on either end.

NTAT generator
--------------

The NTAT generator is 257.2 um wide and 37.3 um high (9594 um2). MPN and its summing copy MBN share one PMOS row of six 16/16 um fingers, ordered dummy, MPN, MBN, MBN, MPN, dummy, so that both devices have their gate centroid at the middle of the row. The ratio of MPN to MBN sets the NTAT weight of the output, and the kit's models carry no gradient or diffusion-context effect, so the row itself carries the matching. Every finger is an instance of one generated cell (nf 1, its own guard ring), placed in one orientation, so each source and drain sees the same diffusion extension (0.34 um beyond the gate on both sides of every finger) and the same ring. Neighbouring rings overlap on a shared column. Every source is strapped to the ring beside it, and the dummies have gate, drain and source on vdd. R2 is one rppd array of 80 units of 2 by 7.4 um under the row, of which the outer two are dummies with both heads on vss and the 78 inner ones are joined in series on metal1, the joints alternating between the two rows of heads. The array is turned upside down so that both ends of the chain face the floor line below it. R2 sets the width of the block, and the PMOS row stands over its left part. M6, M5 and MD5C sit to the right of the array in the same band, each in its own guard ring, and every ring of the band is joined to the array's ring, which is vss. MPNC stands 3 um right of the PMOS row, in its own ring on vdd. C1 (36 by 36 um) sits at the right end with its bottom plate on the vss rail.

.. image:: layout_ntat_core.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal3
     - rail along the top edge
   * - vss
     - metal3
     - rail along the bottom edge
   * - top
     - metal2
     - left edge, above the row
   * - floor
     - metal3
     - left edge, below R2
   * - d5
     - metal3
     - right edge, below the vdd rail
   * - pd_n
     - metal4
     - top edge, across the vdd rail above MPNC
   * - pd_late
     - metal4
     - bottom edge, across the vss rail below MD5C

The drains of MBN rise on metal3 and join the top bus, which runs on metal2 above the row so that it passes under the vdd ties at the left. The drains of MPN and the lower gate straps of all four active fingers drop on metal3 to the png bus under the row, which runs on to M6's drain. The floor line runs on metal3 under R2 from the left edge to R2's first unit, M6's source and M5's lower gate strap. d5 enters at the right edge, turns down to M6's gate and M5's drain, and reaches C1's top plate through a metal5 island beside the bottom plate and a TopVia1. Note that the kit's MIM generator clamps w and l to 30 um unless ``wmax`` and ``lmax`` are raised with them. MPNC's source rises on metal3 to the vdd rail and its drain drops to the png bus, and its gate leaves upward on metal4 to the top edge. MD5C is turned so that its drain faces the d5 line, which runs down to it, and its lower gate strap leaves downward on metal4 to the bottom edge. No line above metal2 crosses a unit of R2, and ``tests/test_layout.tcl`` checks this on the built GDS.

``benches/ntat_block.sp`` loads the block as the PTAT core and the ladder do. pg sits on a copy of the core's mirror diode (32/16 um, two fingers) and ng on a copy of a Widlar unit (80/8 um, eight fingers), each fed 1.75 uA at 27 C in proportion to absolute temperature. A half-unit copy (16/16 um, one finger) on pg feeds d5, and two stacks of two 10/4 um devices on ng, as the PTAT core draws its floor sink, take the floor current from the floor node. top is held at 0.65 V by a voltage source alone, and the current into it is the NTAT current. The bench prints that current (``in_ua``), the floor current (``floor_ua``), Vgs5 (``vgs5_mv``) and Vds5 (``vds5_mv``). The floor current was 0.298 uA at tt and 27 C, 0.170 of the PTAT current.

The results below come from ``signoff run signoff/ntat_core.toml -j 2`` on the extracted block with the power-down devices, against the schematic of f4f5c20, at each corner at -40, 27 and 125 C, and from ``make rules``. ``signoff sim --schematic`` at slow_cold and fast_hot gives the same currents to four digits (3.2763 and 1.6771 uA at the two ends). On that schematic the operating point at tt and 27 C does not solve, and ngspice falls back to a transient operating point that fails, while the extracted block solves there.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - DRC, kit deck
     - 0 errors
     - 0 errors
   * - LVS against the schematic
     - match
     - 85 devices and 7 ports match
   * - Area
     - reported
     - 9594 um2
   * - Wiring capacitance
     - reported
     - 496 fF, of which 165 fF on png
   * - NTAT current into top
     - 1.5 to 3.6 uA
     - 1.677 uA (fast_hot, 125 C) to 3.276 uA (slow_cold, -40 C), 2.654 uA at tt and 27 C
   * - Floor current
     - reported
     - 0.172 uA (slow_cold, -40 C) to 0.534 uA (fast_hot, 125 C)
   * - Vgs5
     - reported
     - 80.7 mV (fast_hot, 125 C) to 262.0 mV (slow_cold, -40 C)
   * - Vds5
     - reported
     - 310 mV (fast_hot, 125 C) to 762 mV (slow_cold, -40 C)
   * - LU.b and wide-line spacing, own measurement
     - 0 violations
     - 0 violations, farthest N+ 1.55 um from a tie

In the CI run on a fresh clone of 3ab0689, with all four blocks extracted, the NTAT loop's phase margin is 90.1 to 91.9 deg over the five corners.

Sum and trim block
------------------

The sum and trim block is 162.0 um wide and 72.3 um high (11714 um2). It holds the ladder and its 36 tap switches. The currents of both cores enter at top, the upper end of the ladder, from the summing copies in the cores' own mirror rows. The ladder fills the left of the block and the switches take the right part in two banks, one over the other.

The ladder is built from 2/7.4 um rppd units. Three rows of 39 whole units run as a serpentine from vss in one array at the top. A separate row below them holds the fraction of the base and the 31 cut segments, with their lower ends on one line. A dummy column stands at each side of both, and the seven places of the cut row that are left over hold whole dummy units. Every dummy has both ends on vss. Each of the two has a substrate ring of its own, and both rings are taken down to the vss rail on metal1 at their sides. The dummy heads and the vss end of the serpentine are strapped sideways to the rings on metal1, so that no vss line crosses a dummy column. The lengths are read from ``trim/ladder_taps.tcl`` when the script runs, so the layout follows the ladder that ``xschem/gen_sum_trim.tcl`` writes into the schematic. For the base of 117.6 units the fraction is 4.33 um long and the segments run from 6.855 to 8.75 um.

The generator centres a resistor body on its origin and rounds each half to the 5 nm grid, so a length that is an odd multiple of 5 nm would come out 5 nm long (12 of the 31 segments). Such a segment is generated 5 nm short, and the upper half of its cell is stretched by 5 nm. ``tests/test_layout.tcl`` compares every drawn body with the ladder's lengths.

The taps are the joints of the cut row, the even ones at its lower ends and the odd ones at its upper ends. Each leaves its joint's metal2 bar through a via2 and runs on metal3 straight out of the cut row's ring, the even taps down into a channel of 16 metal4 tracks under the cut row and the odd taps up into a channel of 16 tracks between the cut row and the whole rows. The channels run on to the switches. No unit has metal over its body, and only its heads, the metal2 bars between them and the metal1 ring straps lie at its ends. ``tests/test_layout.tcl`` checks on the built GDS that no line above metal2 crosses any of the 164 bodies. The fraction's upper end reaches the last whole unit across the odd channel on a metal2 line in its own column. The track of tap 31 runs on to the left edge, where it carries the port top. The space under the even channel at the left of the block is left empty, because the switch bank below the channel sets its height.

Each transmission gate (NMOS and PMOS of 1/0.5 um) is one column of 3 um, and each bank holds two groups of eight fine gates, each group followed by its coarse gate. The lower bank holds groups 0 and 1 with the PMOS above the NMOS, and the upper bank holds groups 2 and 3 with the NMOS above the PMOS, so that the PMOS of both banks face the tracks between the banks. There the even taps, the PMOS selects, which both banks share, and the odd taps run on metal4 at the levels of the ladder's channels, the selects beside the cut row. Within each channel the taps of the lower bank lie below those of the upper bank, so the metal3 drops of two gates in one column never meet. The NMOS selects, the group buses and vtap run on metal4 below the lower bank and above the upper bank. The upper bank's fine selects and vtap are joined to the lower bank's tracks by metal5 lines at the right, and only the lower bank's tracks carry port labels. The NMOS rings of each bank are strapped to vss at the left. The PMOS of each bank share one nwell, and their rings are strapped on metal1 at the right to the vdd rail. The gate contacts of the switches are under the Metal2 minimum area (M2.d) and are grown away from the channel.

.. image:: layout_sum_trim.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - metal3
     - rail along the top edge
   * - vss
     - metal3
     - rail along the bottom edge
   * - top
     - metal4
     - left edge, between the cut row and the whole rows
   * - sel_fine0 to sel_fine7, sel_coarse0, sel_coarse1, vtap
     - metal4
     - right edge, below the lower bank
   * - sel_fine_n0 to sel_fine_n7, sel_coarse_n0 to sel_coarse_n3
     - metal4
     - right edge, between the banks
   * - sel_coarse2, sel_coarse3
     - metal4
     - right edge, above the upper bank

``benches/sum_trim_block.sp`` feeds top 4 uA from a current source, the sum of both cores' copies, and drives the selects of each code through 1 kOhm. It writes the tap voltage at all 32 codes, and ``benches/post_ladder.tcl`` prints the largest step between adjacent codes (``step_max_pct``).

The results below come from ``signoff run signoff/sum_trim.toml`` on the extracted block, and from ``make rules``.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Result
   * - DRC, kit deck
     - 0 errors
     - 0 errors
   * - LVS against the schematic
     - match
     - 221 devices and 28 ports match
   * - Area
     - reported
     - 11714 um2
   * - Wiring capacitance
     - reported
     - 1311 fF
   * - Largest step between adjacent taps
     - at most 0.8 %
     - 0.7947 % at fast_hot, 0.7904 % at tt, 0.7905 % at slow_cold
   * - LU.b and wide-line spacing, own measurement
     - 0 violations
     - 0 violations, farthest N+ 0.8 um from a tie

At fast_hot the largest steps lie across the group boundaries (codes 7 to 8, 15 to 16 and 23 to 24), where the leakage of the seven fine gates that are off on the selected bus pulls the tap towards the rest of its group. ``signoff sim --schematic`` gives 0.7948 % there.

In the CI run on a fresh clone of 3ab0689, ``ladder`` gives a largest step of 0.7904 % at tt and 0.7939 % at fast_hot on the whole reference.

Matching read from the GDS
--------------------------

The ratios that set vref are mirror and resistor ratios, and the kit's models carry no gradient or diffusion-context effect (the PSP cards set kuo, kvtho, web and wec to 0, and Magic's extraction writes no sa or sb). The drawing is therefore measured from the GDS. ``scripts/gds_matching.py`` reads every matched device of a block back through KLayout's Python module, picking its fingers by the instance names that the layout scripts give (``m4_*``, ``ma_*`` and so on). It prints the gate-area centroid of each device and its offset from the group's first device, the second moment of the device's gates about its own centroid, the diffusion of every finger beyond its gate on both sides up to the edge of its active area, and the share of every rppd body under each metal layer. ``make matching`` writes ``build/layout/<cell>.matching.txt`` for the three blocks. The figures below come from ``make matching`` on the GDS built from the tree of commit dddf526, and ``make matching`` at df779eb gave the same figures, and on the layouts with the power-down devices, drawn for the schematics of f4f5c20, it writes files identical to those of the layouts before them. ``make matching`` is not part of CI, and it holds none of its figures to a limit.

.. list-table::
   :header-rows: 1

   * - Group
     - Pair
     - Centroid offset (um)
     - Extension beyond the gate (um)
     - Second moment in x (um2)
   * - Widlar array
     - M1 to M2
     - 0.000, 0.000
     - 0.34 to 59.0 on both (eight-finger units)
     - 369 and 5033
   * - Widlar array
     - M1 to MFL (four fingers)
     - 0.000, 0.000
     - 0.34 on every MFL finger
     - 369 and 1562
   * - PTAT mirror row
     - M4 to M3
     - 0.000, 0.000
     - 0.34 on every finger
     - 303 and 2725
   * - PTAT mirror row
     - M4 to MA
     - 0.000, 0.000
     - 0.34 on every finger
     - 303 and 1211
   * - PTAT mirror row
     - M4 to MB5
     - 0.000, 0.000
     - 0.34
     - 303 and 0
   * - NTAT mirror row
     - MPN to MBN
     - 0.000, 0.000
     - 0.34 on every finger
     - 681 and 76

No metal of any layer lies over the body of any of the 35 units of R1 (31 and four dummies), the 80 of R2 (78 and two dummies) or the 164 of R3 (the ladder with its dummies and fillers), so every unit has the same cover, none.

Every pair has a common centroid, so a linear gradient cancels. A quadratic one does not: a threshold that varies as g x^2 across the row moves the pair's difference by g times the difference of their second moments. The Widlar pair carries the largest such residue (369 against 5033 um2), because M2's eight units surround M1. Interleaving at finger level would mean splitting M1 across units, which the array of whole eight-finger units does not allow without a new unit cell, and the residue is recorded here in place of a change. The floor sink is drawn from 10/4 um fingers, not from the Widlar unit, because their threshold moves with the corner against M5 and keeps 1.3 % out of the output's corner spread (see the design notes), so MFL matches M1 in centroid and in the ring and orientation of its fingers but not in its unit cell.

pg still leaves the PTAT core, to the start-up's sense device MK (16/16 um) and the buffer's bias copy M8 (8/4 um, in the buffer's schematic, whose own mirror is 6/6 um). Neither current sets vref: MK's current only decides when the start-up lets go of the core, and M8 biases the buffer, whose tail current moves the output only through its offset, which the trim removes with the rest at 27 C.

Series strings counted
----------------------

signoff's LVS merges series resistors and compares their size within 1 %, and one of R3's 117 base units is 0.85 % of the base. A copy of the tree with ``tests/faults/sum_trim_r3_unit_shorted.patch`` applied (a metal2 strap from end to end over one unit of the middle row) passed ``signoff run signoff/sum_trim.toml --only lvs``. The project therefore counts the units itself. ``scripts/strings.tcl`` flattens a block's GDS with KLayout, extracts it with Magic (no capacitance) and finds the series strings of rppd units, units joined through nodes that touch two unit ends and nothing else. A unit with both ends on one net is counted apart as a dummy. Every string of the schematic must be drawn with the same number of units of the same lengths to 1 nm. ``tests/test_strings.tcl`` runs the count on the three blocks with resistors and on the planted copy, where it finds the 118-unit base string (117 whole units and the fraction) drawn with 116 whole units.

.. list-table::
   :header-rows: 1

   * - Block
     - Strings in the schematic
     - Dummies drawn
   * - ptat_core
     - R1, 31 x 7.4 um
     - 4
   * - ntat_core
     - R2, 78 x 7.4 um
     - 2
   * - sum_trim
     - R3's base, 117 x 7.4 um and the 4.33 um fraction, and the 31 segments, one unit each
     - 15
