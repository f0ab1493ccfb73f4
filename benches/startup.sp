kulsumref start-up after a 10 us supply ramp, trim pins valid through the ramp
.include $ROOT/spice/kulsumref.spice

.param bit0=1 bit1=0 bit2=0 bit3=0 bit4=0
* the dc value serves the operating point that each code's final value is held against
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

* trim pins follow the supply, so the code is valid from the start of the ramp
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

* pd held low through its driver
vpd pdrive vss 0
rpd pdrive pd 1k
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref

* KLU: the extracted blocks make a matrix whose factoring took most of a transient with the
* default solver; one 50 us start-up at ss, -40 C, 1.32 V took 101 s, and 4.9 s with KLU with
* the settling time and final value equal to 6 digits. the operating-point benches keep the
* default solver, because with KLU gmin stepping failed in the NTAT loop bench
.options method=gear klu rshunt=1e12
* 1 TOhm from every node to ground, as in the noise deck: without it the operating point after
* the transient at slow_hot_fastres, -40 C, 1.08 V and code 14 failed gmin and source stepping,
* and the default solver took 15 minutes for one operating point of the extracted blocks
* the 200 ns step also bounds the internal step; at 50 ns the extracted blocks took twice as
* long for the same settling time to 0.02 us
.control
save v(vref)
set wr_singlescale

* code 1
tran 200n 50u
wrdata startup_code1.txt v(vref)
op
wrdata startup_op_code1.txt v(vref)

* code 14
alterparam bit0=0
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
tran 200n 50u
wrdata startup_code14.txt v(vref)
op
wrdata startup_op_code14.txt v(vref)

* code 30
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
tran 200n 50u
wrdata startup_code30.txt v(vref)
op
wrdata startup_op_code30.txt v(vref)
.endc
.end
