kulsumref power-down: entry in operation, the power-down state and the release at full supply
.include $ROOT/spice/kulsumref.spice

.param bit0=1 bit1=0 bit2=0 bit3=0 bit4=0
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

etrim0 drive0 vss supply 0 {bit0}
etrim1 drive1 vss supply 0 {bit1}
etrim2 drive2 vss supply 0 {bit2}
etrim3 drive3 vss supply 0 {bit3}
etrim4 drive4 vss supply 0 {bit4}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k
rtrim_en supply trim_en 1k

* pd rises at 40 us with the reference settled and falls at 60 us, 100 ns edges
vpd pdrive vss pwl(0 0 40u 0 40.1u {vdd} 60u {vdd} 60.1u 0)
rpd pdrive pd 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref

* a second trim decode on its own supply with the same inputs gives the logic's share
vlogic logic_vdd 0 dc {vdd}
xlogic
+ logic_c0 logic_c1 logic_c2 logic_c3 logic_cn0 logic_cn1 logic_cn2 logic_cn3
+ logic_f0 logic_f1 logic_f2 logic_f3 logic_f4 logic_f5 logic_f6 logic_f7
+ logic_fn0 logic_fn1 logic_fn2 logic_fn3 logic_fn4 logic_fn5 logic_fn6 logic_fn7
+ trim0 trim1 trim2 trim3 trim4 trim_en logic_vdd vss
+ trim_decode

.options method=gear klu
.control
save v(vdd) v(vref) i(vsupply) i(vlogic) v(xdut.d1) v(xdut.xstart.s) v(pd)
set wr_singlescale

tran 100n 85u
wrdata power_down_code1.txt v(vdd) v(vref) i(vsupply) i(vlogic) v(xdut.d1) v(xdut.xstart.s) v(pd)

alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
tran 100n 85u
wrdata power_down_code14.txt v(vdd) v(vref) i(vsupply) i(vlogic) v(xdut.d1) v(xdut.xstart.s) v(pd)

alterparam bit4=1
reset
tran 100n 85u
wrdata power_down_code30.txt v(vdd) v(vref) i(vsupply) i(vlogic) v(xdut.d1) v(xdut.xstart.s) v(pd)
.endc
.end
