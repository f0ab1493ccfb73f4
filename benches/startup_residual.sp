kulsumref start-up injection left flowing into d1 and d5 once the core runs
* the leaves are wired as in the top level, with an ammeter in each injection path
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

vpd pdrive vss 0
rpd pdrive pd 1k
xptat vdd vss pd_n pd pg d1 d5 floor top hold ptat_core
xstart vdd vss pd pd_n pd_late pg inject inject5 hold run startup
vinject inject d1 dc 0
vinject5 inject5 d5 dc 0
xntat vdd vss pd_n pd_late d5 floor top ntat_core

* code 14 selects group 1, tap 6
rcoarse0 c0 vss 1k
rcoarse1 c1 vdd 1k
rcoarse2 c2 vss 1k
rcoarse3 c3 vss 1k
rcoarse_n0 cn0 vdd 1k
rcoarse_n1 cn1 vss 1k
rcoarse_n2 cn2 vdd 1k
rcoarse_n3 cn3 vdd 1k
rfine0 f0 vss 1k
rfine1 f1 vss 1k
rfine2 f2 vss 1k
rfine3 f3 vss 1k
rfine4 f4 vss 1k
rfine5 f5 vss 1k
rfine6 f6 vdd 1k
rfine7 f7 vss 1k
rfine_n0 fn0 vdd 1k
rfine_n1 fn1 vdd 1k
rfine_n2 fn2 vdd 1k
rfine_n3 fn3 vdd 1k
rfine_n4 fn4 vdd 1k
rfine_n5 fn5 vdd 1k
rfine_n6 fn6 vss 1k
rfine_n7 fn7 vdd 1k
xsum vdd vss top c0 c1 c2 c3 cn0 cn1 cn2 cn3 f0 f1 f2 f3 f4 f5 f6 f7
+ fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vtap sum_trim
xbuffer vdd vss pd_late pg vtap vref vref hold run buffer

* KLU: the extracted blocks make a matrix whose factoring took most of a transient with the
* default solver; one 50 us start-up at ss, -40 C, 1.32 V took 101 s, and 4.9 s with KLU with
* the settling time and final value equal to 6 digits. the operating-point benches keep the
* default solver, because with KLU gmin stepping failed in the NTAT loop bench
.options method=gear klu
.control
save i(vinject) i(vinject5) v(vref)
tran 100n 60u
meas tran inject_end avg i(vinject) from=50u to=60u
meas tran inject5_end avg i(vinject5) from=50u to=60u
let residual_d1_na = abs(inject_end) * 1e9
let residual_d5_na = abs(inject5_end) * 1e9
let residual_na = residual_d1_na + residual_d5_na
print residual_d1_na residual_d5_na residual_na
.endc
.end
