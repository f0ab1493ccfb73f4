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

* pd held low through its driver
vpd pdrive vss 0
rpd pdrive pd 1k
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref

* each code's supply sweep is one dc sweep, so that every point starts from the one before
* it. with the start-up's hold inverter in the circuit, operating points solved one by one
* with gmin stepping at slow_cold landed on points with vref hundreds of mV off the tap, so
* the tap is written beside vref and the post-script refuses a point where the two part.
* 1 TOhm from every node to ground (0.6 pA at the output) lets gmin stepping finish at the
* first point of a sweep
.options noopiter rshunt=1e12

.control
set wr_singlescale
foreach target 1 14 30
  let code = $target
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
  dc vsupply 1.08 1.32 0.01
  wrdata line_code{$target}.txt v(vref) v(xdut.vtap)
end
.endc

.end
