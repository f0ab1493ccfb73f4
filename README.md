# kulsumref

kulsumref is a 600 mV current-mode voltage reference for the 1.2 V core domain of an automotive sensor-interface chip on IHP SG13G2. A subthreshold Widlar pair makes a PTAT current and a subthreshold gate-source voltage across a resistor makes an NTAT current. PMOS copies, each drawn in the row of its own diode, sum the two into a tapped rppd ladder, a 5-bit trim code picks the tap, and a two-stage Miller OTA in unity gain drives the tap onto the `vref` pin into 10 pF. It carries the 90 nm MOS-only reference of "Chapter 1: Voltage references" (section "Voltage references in the literature") to SG13G2 with lv MOS devices only.

```
            vdd 1.08..1.32 V
   +----------+  d1  +-------------------+  d5, floor  +----------------+
   | startup  |----->| ptat_core         |<----------->| ntat_core      |
   +----------+<-pg--| M1..M4, MA, MB5,  |             | M5, R2, MPN,   |
        |            | MFL, R1           |             | MBN            |
        |  s         +-------------------+             +----------------+
        |                  | top (a I_P)                   | top (b I_N)
        |                  v                               v
        |            +-------------------------------------------+  vtap  +---------+
        |            | sum_trim: ladder R3 + tap switches        |------->| buffer  |---> vref
        |            +-------------------------------------------+  pg -->+---------+    (10 pF)
        |   trim[4:0], trim_en --> trim_decode --sel--^                       ^
        +---------------------------------------------------------------------+
```

## Results

The figures below come from `signoff run signoff/kulsumref.toml` as `make check` ran it in `.ci/run` on a fresh clone of 5a9e7e3 with an empty HOME, with blocks 1 to 4 (ptat_core, startup, ntat_core, sum_trim) simulated from their extracted layouts and the buffer and the trim logic from their schematics (the trim logic as kit-cell transistors). signoff labels such a run "on the schematic" because two cells have no layout. The table gives the worst figure of each row, and the datasheet, `doc/datasheet.rst`, holds the full table of electrical characteristics with the minimum, typical and maximum of every row. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 125 C, bcs passives), slow_hot_fastres (ss, 1.08 V, 125 C, bcs passives) and fast_hot_lowsupply_slowres (ff, 1.08 V, 125 C, wcs passives). The model row compares the real-number model with the transistors in the same run. The whole check, the planted faults included, took 23 min 21 s in that run.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Temperature coefficient, box, -40 to 125 C, after trim | at most 200 ppm/C | 82.2 ppm/C | fast_hot_lowsupply_slowres | extracted | met |
| Temperature coefficient, stretch | at most 100 ppm/C | 82.2 ppm/C | fast_hot_lowsupply_slowres | extracted | met (stretch) |
| Line regulation, 1.08 to 1.32 V, codes 1, 14 and 30 | at most 30 mV/V | 27.7 mV/V | slow_hot_fastres | extracted | met |
| Output after trim at 27 C, typical | within 0.5 % | 0.290 % | tt | extracted | met |
| Output after trim at 27 C, every corner | within 0.5 % | 0.351 % | slow_hot_fastres | extracted | met |
| Output after trim, 20 mismatch samples | within 0.5 % | 0.360 % | tt, sample 2 | extracted, with mismatch | met |
| Untrimmed deviation at code 14, 3 sigma about the mean of 20 samples, every corner and both supply ends | reported | -12.18 % to +10.54 % | fast_hot_lowsupply_slowres at 1.08 V, slow_hot_fastres at 1.32 V | extracted, with mismatch | reported |
| Trim codes to spare at either end, 20 samples at every corner and both supply ends | at least 1 | 1 | fast_hot_lowsupply_slowres, 1.08 V, sample 4 | extracted, with mismatch | met |
| Largest trim step | at most 0.8 % | 0.794 % | fast_hot | extracted | met |
| Supply current | at most 30 uA | 23.2 uA | tt | extracted | met |
| Start-up after a 10 us ramp, codes 1, 14 and 30 | at most 20 us | 12.7 us | slow_cold, -40 C, 1.08 V | extracted | met |
| Start-up, fall after first passing 10 % of the final output | at most 5 % (project row) | 0.97 % | slow_hot_fastres, -40 C, 1.08 V | extracted | met |
| Start-up excursion over the whole power-up | at most 10 % (project row) | 4.79 % | fast_hot_lowsupply_slowres, 125 C, 1.08 V | extracted | met |
| Output 50 us after the ramp against the operating point, codes 1, 14 and 30 | at most 1 mV (project row) | 0.000 mV | every case | extracted | met |
| Output at code 14 after start-up | 510 to 690 mV (project row) | 527 to 664 mV | every corner | extracted | met |
| Zero crossings of the current into hold, forced from vss to vdd | exactly 1 (project row) | 1 | every corner, both temperature and supply ends | extracted | met |
| Zero crossings of the current into s, forced from vss to vdd | exactly 1 (project row) | 1 | every corner, both temperature and supply ends | extracted | met |
| Power-down current, tt, 27 C | at most 10 nA (project row) | 8.5 nA | tt | extracted | met |
| Power-down current, 125 C | at most 1 uA (project row) | 782 nA, of which 487 nA trim logic | fast_hot, 1.32 V | extracted | met |
| Output in power-down | at most 10 mV (project row) | 0.022 mV | fast_hot, 125 C, 1.32 V | extracted | met |
| Time to power down, output below 10 % | at most 5 us (project row) | 0.50 us | slow_cold, 125 C, 1.08 V | extracted | met |
| Peak supply current at power-down over the running current | at most 1 (project row) | 1.39 | fast_hot_lowsupply_slowres, -40 C, 1.32 V | extracted | missed, listed in `signoff/pending` |
| Release after pd falls, to within 1 %, codes 1, 14 and 30 | at most 20 us (project row) | 14.3 us | slow_cold, -40 C, 1.08 V | extracted | met |
| Release, fall after first passing 10 % | at most 5 % (project row) | 0.65 % | slow_hot_fastres, -40 C, 1.32 V | extracted | met |
| Output after release against its running value | at most 1 mV (project row) | 0.001 mV | slow_cold, -40 C, 1.08 V | extracted | met |
| Buffer phase margin into 10 pF | at least 55 deg | 65.3 deg | fast_hot | schematic buffer | met |
| NTAT loop phase margin | at least 55 deg | 90.1 deg | slow_cold | extracted | met |
| PTAT core loop phase margin | at least 55 deg | 70.3 deg | tt | extracted | met |
| Start-up injection left in the core (d1 and d5) | at most 10 nA | 3.50 nA | fast_hot, 125 C | extracted | met |
| Output noise, 10 Hz to 100 kHz | at most 100 uV | 134.5 uV | fast_hot_lowsupply_slowres | extracted | missed (stretch) |
| Trim logic bench, failures | 0 | 0 | one run | gate netlist | met |
| Trim logic unknown outputs with X on the trim pins | 0 | 0 | one run | gate netlist | met |
| Model against transistors, -40 to 125 C at the trimmed code | at most 3 mV | 0.21 mV | tt | model and extracted | met |
| Model against transistors at every corner, each with its own fit | reported (project row) | 0.76 mV | fast_hot | model and extracted | reported |
| Trim logic setup slack, trim pins to selects, 5 % derate | at least 0 ns | 19.09 ns | slow corner of the flow | routed trim logic | met |
| Trim logic hold slack, 5 % derate | at least 0 ns | 0.123 ns | fast corner of the flow | routed trim logic | met |
| Trim logic violations left by the router | 0 | 0 | one run | routed trim logic | met |

The copies that set vref (MA and MB5 of the PTAT mirror, the floor sink MFL of the Widlar gate and MBN of the NTAT diode) are drawn in the rows or the array of their diodes, so of the currents that set vref only drain currents (top, d5 and floor) pass from block to block. The PTAT mirror's gate pg also reaches the start-up's sense device MK and the buffer's bias copy M8 (8/4 um), whose currents do not set vref. `make matching`, which is not part of CI, reads the matched devices back from the GDS. At df779eb, and with the same output at 13aaa0e with the power-down devices drawn, it gave a gate centroid offset of 0.000 um for every pair and 0.34 um of diffusion beyond the gate on both sides of every mirror finger. The project's tests also count the rppd units of every series string in an own extraction of each block against its schematic, because signoff's LVS compares merged series resistors only within 1 % (a `tool:` row in `signoff/pending`). The output rises once at power-up: a detector of the running core on d1 holds the output at vss and the buffer off until the core carries current, and the loop-breaking bench shows that the hold adds no operating point. The drift at the fast corners fell from 112.3 to 82.2 ppm/C with the power-down devices, through the leakage of the off clamps on d1 and d5 at ff and 125 C (`doc/design_notes.rst`), so the stretch row of 100 ppm/C is met by a leakage that depends on the corner rather than by a change of the design's weights.

The three rows of the routed trim logic come from the flow bench of the same run, in which the flow took 50 s. The flow times the paths from the trim pins to the selects against a 20 ns budget at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell corners.

The supply current, printed at every corner for the datasheet, runs from 18.9 uA to 31.5 uA (the highest at slow_hot_fastres). With pd high the reference draws 8.5 nA at tt and 27 C and 57 to 782 nA at 125 C, of which the trim logic, which stays powered, draws 13 to 487 nA. Each drawn block also signs off on its own (`signoff run signoff/<block>.toml`): DRC without error, LVS match, and one row on the block alone, and `make rules` finds no LU.b or wide-line violation in any of them. The crossings outside CI are recorded in `doc/crossings.rst`, and the open items are listed in `signoff/pending`, which CI prints.

The mismatch figures are run as follows. The trimmed error in 20 fixed-seed samples (trim_mismatch) runs at tt alone, because a row with samples and no list of corners runs at the typical corner. The trim range and the untrimmed spread run their 20 samples at 27 C at all five corners and at both supply ends, 1.08 and 1.32 V. Mismatch comes from the kit's mismatch models, applied to the devices of the extracted blocks and of the schematic buffer and trim logic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vref | output | 600 mV after trim, drives 10 pF |
| trim[4:0] | input | trim code, applied while trim_en is high |
| trim_en | input | low selects the default code 14 whatever the trim pins carry |
| pd | input | high powers the reference down and holds vref at vss, low in operation |

trim_en low is the measurement mode. The part is measured once at 27 C with trim_en low and at the supply at which it will run. The trim procedure (`tclsh trim/trim.tcl MEASURED_MV`) picks the code, and in operation trim_en is held high with the trim pins valid through the supply ramp. The trimmed error holds at that supply, and a later change of supply moves the output by the line regulation. The ladder steps by 0.79 % a code, and the procedure takes the ratio of each code from `trim/ladder_taps.tcl`, which the ladder's generator writes from the segment lengths it draws.

## Use

```
make typical    # whole reference at tt: vref at code 14, the chosen code, the trimmed error and the supply current
make check      # builds everything, runs the project's tests and signoff, prints signoff/pending
make layout     # the GDS of blocks 1 to 4 from their Magic scripts (layout-png redraws the pictures in doc/)
make rules      # LU.b and wide-line spacing of every drawn block
make matching   # matched devices and resistor units read back from the GDS, in build/layout/<cell>.matching.txt
make crossings  # the corners outside CI, recorded in doc/crossings.rst (CROSSINGS_JOBS=n runs n at a time, 2 by default)
make flow       # trim_decode through the kit's OpenROAD flow, results and reports in build/flow
make records    # the model at every code over temperature and over the supply, at each corner, in build/records
make plots LABEL="..."  # the datasheet plots in doc/ from the signoff run in RUN (build/signoff/kulsumref) and the records
make characteristics LABEL="..."  # the datasheet's table of electrical characteristics from the run in RUN, and its trim code table
```

`make plots` and `make characteristics` stop if LABEL is empty, because every plot and the table print it to name the run that they come from.

`make check` is the test command that CI runs through `.ci/run`.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module (`klayout.db`, in `$PYTHON_EXE` or `python3`), Yosys with read_slang, Icarus Verilog, OpenROAD with the stock OpenROAD flow scripts in `$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool. `make plots` also needs gnuplot (Debian package gnuplot-nox), which CI does not use. `signoff run` prints one verdict as its last line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics (sum_trim.sch is written by gen_sum_trim.tcl) |
| spice | the hand-written top level |
| rtl, synth | trim_decode, its Yosys script and the OpenROAD script that writes its SPICE view |
| flow | configuration, constraints and run script of trim_decode in the OpenROAD flow |
| benches | ngspice decks, the command benches in Tcl (trim, drift, loop gain, model, flow) with the post scripts of the decks, and the logic testbenches |
| trim | the trim procedure and the ladder's tap table that it reads |
| model | the real-number model, its fit and its records |
| scripts | the measurement library, the flow's report reader, the check and crossings runners, GDS and picture helpers |
| mk | the make rules of the layout, the trim logic and its flow, the model and the plots |
| layout | Magic scripts of the drawn blocks and the project's own measurement of two layout rules |
| signoff | configuration, the locked limits and the pending list |
| tests | the project's own tests, cases and planted faults |
| doc | the datasheet with the generators of its tables, design review, design notes, layout notes and pictures, the layout rule measurement, the crossings and the plot generators (doc/plots) |
