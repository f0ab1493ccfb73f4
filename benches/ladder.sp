kulsumref ladder, trim_en high, operating point at each of the 32 codes
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

vtrim0 drive_trim0 0 dc 0
rtrim0 drive_trim0 trim0 1k
vtrim1 drive_trim1 0 dc 0
rtrim1 drive_trim1 trim1 1k
vtrim2 drive_trim2 0 dc 0
rtrim2 drive_trim2 trim2 1k
vtrim3 drive_trim3 0 dc 0
rtrim3 drive_trim3 trim3 1k
vtrim4 drive_trim4 0 dc 0
rtrim4 drive_trim4 trim4 1k
vtrim_en drive_trim_en 0 dc {vdd}
rtrim_en drive_trim_en trim_en 1k

* pd held low through its driver
vpd pdrive vss 0
rpd pdrive pd 1k
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref

* plain newton from zero does not find this operating point, so go straight to gmin stepping
.options noopiter

* plots are destroyed before every point so that an operating point that did not solve
* cannot pass on the previous code's vref
.control
set wr_singlescale
set appendwrite
let high = @vsupply[dc]
let code = 0
repeat 32
  let level0 = high * (code - 2 * floor(code / 2))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = high * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = high * floor(code / 16)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  destroy all
  op
  let point = code
  wrdata ladder_table.txt point v(vref)
  let code = code + 1
end
.endc

.end
