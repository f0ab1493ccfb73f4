kulsumref ptat core alone, its copies loaded as in the reference
* a 1 uA kick into d1 during the supply ramp starts the core in place of the start-up block
* the summing copy ma sinks into 0.6 V, the level of the ladder top, mb5 into the
* level of the ntat core's d5 and the floor sink from the level of its floor node

vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 dc 0
ikick vdd d1 pwl(0 0 1u 1u 10u 1u 11u 0)

* power-down inactive, hold pulled up as by the start-up
xdut vdd vss vdd vss pg d1 d5 floor top hold ptat_core
rhold vdd hold 10meg

vcopy top level dc 0
vlevel level vss dc 0.6
vd5 d5 vss dc 0.5
vfloor floor vss dc 0.1

* ut ln 8 at the circuit temperature
bwidlar widlar vss v = {1.380649e-23 / 1.602176634e-19 * ln(8)} * (temper + 273.15)

* KLU: the extracted blocks make a matrix whose factoring took most of a transient with the
* default solver; one 50 us start-up at ss, -40 C, 1.32 V took 101 s, and 4.9 s with KLU with
* the settling time and final value equal to 6 digits. the operating-point benches keep the
* default solver, because with KLU gmin stepping failed in the NTAT loop bench
.options method=gear klu
.control
save i(vcopy) i(vd5) i(vfloor) v(d1) v(pg) v(xdut.s2) v(widlar)
tran 100n 100u
meas tran copy_early avg i(vcopy) from=70u to=80u
meas tran copy_late avg i(vcopy) from=90u to=100u
meas tran vr1_end find v(xdut.s2) at=100u
meas tran widlar_end find v(widlar) at=100u
meas tran d1_end find v(d1) at=100u
meas tran d5_late avg i(vd5) from=90u to=100u
meas tran floor_late avg i(vfloor) from=90u to=100u
let ip_ua = copy_late * 1e6
let drift_pct = abs(copy_late - copy_early) / copy_late * 100
let vr1_mv = vr1_end * 1000
let widlar_mv = widlar_end * 1000
let vr1_ratio = vr1_end / widlar_end
let vds1_mv = d1_end * 1000
let i5_ua = d5_late * 1e6
let floor_ua = -floor_late * 1e6
print ip_ua drift_pct vr1_mv widlar_mv vr1_ratio vds1_mv i5_ua floor_ua
.endc
.end
