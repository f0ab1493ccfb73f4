# kulsumref

kulsumref is a 600 mV current-mode voltage reference for the 1.2 V core domain of an automotive sensor-interface chip on IHP SG13G2. A subthreshold Widlar pair makes a PTAT current and a subthreshold gate-source voltage across a resistor makes an NTAT current. PMOS mirrors sum the two into a tapped rppd ladder, a 5-bit trim code picks the tap, and a two-stage Miller OTA in unity gain drives the tap onto the `vref` pin into 10 pF. It carries the 90 nm MOS-only reference of "Chapter 1: Voltage references" (section "Voltage references in the literature") to SG13G2 with lv MOS devices only.

```
            vdd 1.08..1.32 V
   +----------+  d1  +-----------+   pg   +-----------+  png   +--------------+  vtap  +---------+
   | startup  |----->| ptat_core |------->| ntat_core |------->|   sum_trim   |------->| buffer  |---> vref
   +----------+<-pg--+-----------+---ng-->+-----------+   pg-->| mirrors + R3 |<- pg --+---------+    (10 pF)
                                                                | + tap switch |
   trim[4:0], trim_en --> trim_decode (SystemVerilog, kit cells) --sel-------->+
```

## Results

Every figure below comes from one whole `signoff run signoff/kulsumref.toml` on the schematic netlists (no block is drawn yet), with the trim logic simulated as kit-cell transistors. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives). No figure comes from an extracted layout or from the model yet.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Temperature coefficient, box, -40 to 125 C, after trim | at most 200 ppm/C | 124.5 ppm/C | slow_cold | schematic | met |
| Temperature coefficient, stretch | at most 100 ppm/C | 124.5 ppm/C | slow_cold | schematic | missed (stretch) |
| Line regulation, 1.08 to 1.32 V | at most 30 mV/V | 25.3 mV/V | fast_hot | schematic | met |
| Output after trim at 27 C, typical | within 0.5 % | 0.048 % | tt | schematic | met |
| Output after trim at 27 C, every corner | within 0.5 % | 0.236 % | slow_cold | schematic | met |
| Output after trim, 20 mismatch samples at each corner | within 0.5 % | 0.327 % | tt, sample 12 | schematic | met |
| Untrimmed deviation at code 14, 3 sigma of 20 samples | reported | -2.24 % / +2.95 % | tt | schematic | reported |
| Trim codes to spare at either end | at least 1 | 3 | slow_cold | schematic | met |
| Largest trim step | at most 0.8 % | 0.752 % | slow_cold | schematic | met |
| Supply current | at most 30 uA | 23.9 uA | tt | schematic | met |
| Start-up after a 10 us ramp, codes 1, 14 and 30 | at most 20 us | 12.3 us | slow_cold, -40 C | schematic | met |
| Buffer phase margin into 10 pF | at least 55 deg | 65.2 deg | fast_hot | schematic | met |
| NTAT loop phase margin | at least 55 deg | 90.2 deg | slow_cold | schematic | met |
| PTAT core loop phase margin | at least 55 deg | 78.3 deg | slow_cold | schematic | met |
| Start-up injection left in the core | at most 10 nA | 0.51 nA | fast_hot, 125 C | schematic | met |
| Output noise, 10 Hz to 100 kHz | at most 100 uV | 141 uV | fast_hot | schematic | missed (stretch) |
| Trim logic bench, failures | 0 | 0 | one run | gate netlist | met |
| Trim logic unknown outputs with X on the trim pins | 0 | 0 | one run | gate netlist | met |
| Model against transistors | at most 3 mV | | | model | not built |
| Trim logic slack and routing | | | | flow | not built |

The open items are listed in `signoff/pending`, which CI prints. The untrimmed output at code 14 is +0.6 % at tt, +7.8 % at slow_cold and -6.2 % at fast_hot, inside the correctable range of -9.8 % to +9.7 %.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vref | output | 600 mV after trim, drives 10 pF |
| trim[4:0] | input | trim code, applied while trim_en is high |
| trim_en | input | low selects the default code 14 whatever the trim pins carry |

trim_en low is the measurement mode. The part is measured once at 27 C with trim_en low, the trim procedure (`tclsh scripts/trim.tcl MEASURED_MV`) picks the code, and in operation trim_en is held high with the trim pins valid through the supply ramp.

## Use

```
make typical    # whole reference at tt: vref at code 14, the chosen code, the trimmed error and the supply current
make check      # builds everything, runs the project's tests and signoff, prints signoff/pending
make rules      # LU.b and wide-line spacing of every block drawn in build/layout
```

`make check` is the test command that CI runs through `.ci/run`.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout with its Python module (`klayout.db`, in `$PYTHON_EXE` or `python3`), Yosys with read_slang, Icarus Verilog, tclsh 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool. `signoff run` prints one verdict as its last line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failed item is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics (sum_trim.sch is written by gen_sum_trim.tcl) |
| spice | the hand-written top level |
| rtl, synth | trim_decode and its Yosys script |
| benches | ngspice decks and the logic testbenches |
| scripts | trim procedure, measurements and command benches in Tcl |
| layout | Magic scripts of the drawn blocks and the project's own measurement of two layout rules |
| signoff | configuration, the locked limits and the pending list |
| tests | the project's own tests, cases and planted faults |
| doc | design review, design notes and the layout rule measurement |
