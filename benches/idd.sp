kulsumref supply current, settled transient at the default code
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

* trim_en low selects code 14
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vss 1k
rtrim_en trim_en vss 1k

* pd held low through its driver
vpd pdrive vss 0
rpd pdrive pd 1k
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref

* KLU: the extracted blocks make a matrix whose factoring took most of a transient with the
* default solver; one 50 us start-up at ss, -40 C, 1.32 V took 101 s, and 4.9 s with KLU with
* the settling time and final value equal to 6 digits. the operating-point benches keep the
* default solver, because with KLU gmin stepping failed in the NTAT loop bench
.options method=gear klu
.control
save i(vsupply) v(vref) v(xdut.vtap) v(xdut.xbuffer.tail) v(xdut.xbuffer.stage1)
tran 100n 100u
meas tran supply_avg avg i(vsupply) from=80u to=100u
meas tran vref_end find v(vref) at=100u
meas tran vtap_end find v(xdut.vtap) at=100u
meas tran tail_end find v(xdut.xbuffer.tail) at=100u
meas tran stage1_end find v(xdut.xbuffer.stage1) at=100u
let idd_ua = -supply_avg * 1e6
let vref_mv = vref_end * 1000
let offset_mv = (vref_end - vtap_end) * 1000
let tail_mv = tail_end * 1000
let pair_vds_mv = (stage1_end - tail_end) * 1000
print idd_ua vref_mv offset_mv tail_mv pair_vds_mv
.endc
.end
