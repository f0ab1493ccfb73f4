kulsumref line regulation, trim_en high, codes 1, 14 and 30, supply 1.08 to 1.32 V
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

* trim pins follow the swept supply, a gain of 1 drives a one
etrim0 drive_trim0 vss supply 0 0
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

.control
set wr_singlescale

* code 1
alter etrim0 gain = 1
dc vsupply 1.08 1.32 0.01
wrdata line_code1.txt v(vref)

* code 14
alter etrim0 gain = 0
alter etrim1 gain = 1
alter etrim2 gain = 1
alter etrim3 gain = 1
dc vsupply 1.08 1.32 0.01
wrdata line_code14.txt v(vref)

* code 30
alter etrim4 gain = 1
dc vsupply 1.08 1.32 0.01
wrdata line_code30.txt v(vref)
.endc

.end
