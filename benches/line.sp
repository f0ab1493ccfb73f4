kulsumref line regulation, trim_en high, codes 1, 14 and 30, supply 1.08 to 1.32 V
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

* trim pins follow the supply, a gain of 1 drives a one; code 1 to begin with
etrim0 drive_trim0 vss supply 0 1
rtrim0 drive_trim0 trim0 1k
etrim1 drive_trim1 vss supply 0 0
rtrim1 drive_trim1 trim1 1k
etrim2 drive_trim2 vss supply 0 0
rtrim2 drive_trim2 trim2 1k
etrim3 drive_trim3 vss supply 0 0
rtrim3 drive_trim3 trim3 1k
etrim4 drive_trim4 vss supply 0 0
rtrim4 drive_trim4 trim4 1k
etrim_en drive_trim_en vss supply 0 1
rtrim_en drive_trim_en trim_en 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en kulsumref

* a dc sweep starts every sweep from zero, and at ss, -40 C with bcs passives no solver finds
* code 30 from there. each point is an operating point that starts from the last one instead,
* and the code is walked up one step at a time as in the trim bench.
* with the extracted blocks at slow_cold a few points failed gmin and source stepping; 1 TOhm
* from every node to ground (0.6 pA at the output) lets gmin stepping finish
.options noopiter rshunt=1e12

* plots are destroyed before every point so that a point that did not solve cannot pass on
* the previous point's vref
.control
set wr_singlescale
set appendwrite
let code = 1
foreach target 1 14 30
  alter vsupply dc = 1.08
  while code < $target
    let code = code + 1
    let level0 = code - 2 * floor(code / 2)
    let level1 = floor(code / 2) - 2 * floor(code / 4)
    let level2 = floor(code / 4) - 2 * floor(code / 8)
    let level3 = floor(code / 8) - 2 * floor(code / 16)
    let level4 = floor(code / 16)
    alter etrim0 gain = $&level0
    alter etrim1 gain = $&level1
    alter etrim2 gain = $&level2
    alter etrim3 gain = $&level3
    alter etrim4 gain = $&level4
    destroy all
    op
  end
  let step = 0
  repeat 25
    let level = 1.08 + step * 0.01
    alter vsupply dc = $&level
    destroy all
    op
    let supply = level
    wrdata line_code{$target}.txt v(vref)
    let step = step + 1
  end
end
.endc

.end
