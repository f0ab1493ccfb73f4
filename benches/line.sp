kulsumref line regulation, trim_en low, supply 1.08 to 1.32 V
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
vtrim_en drive_trim_en 0 dc 0
rtrim_en drive_trim_en trim_en 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en kulsumref

.control
set wr_singlescale
dc vsupply 1.08 1.32 0.01
wrdata line_table.txt v(vref)
.endc

.end
