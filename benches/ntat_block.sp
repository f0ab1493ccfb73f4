kulsumref ntat generator alone, loaded as by the ptat core and the ladder
* pg and ng sit on copies of the ptat core's mirror diode and widlar unit, each
* carrying 1.75 uA at 27 C in proportion to absolute temperature; d5 is fed by
* the half-unit copy and the floor node is sunk by the two floor stacks, as the
* ptat core draws them, and top is held at the ladder top's level

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

xpg pg pg vdd vdd sg13_lv_pmos w=32u l=16u ng=2 m=1
bpg pg vss i = 1.75u * (temper + 273.15) / 300.15
xng ng ng vss vss sg13_lv_nmos w=80u l=8u ng=8 m=1
bng vdd ng i = 1.75u * (temper + 273.15) / 300.15

xbias d5 pg vdd vdd sg13_lv_pmos w=16u l=16u ng=1 m=1
vsink floor sink dc 0
xfloor1 sink ng fm1 vss sg13_lv_nmos w=10u l=4u ng=1 m=1
xfloor_source1 fm1 ng vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1
xfloor0 sink ng fm0 vss sg13_lv_nmos w=10u l=4u ng=1 m=1
xfloor_source0 fm0 ng vss vss sg13_lv_nmos w=10u l=4u ng=1 m=1

* power-down inactive
xdut vdd vss vdd vss d5 floor top ntat_core

vtop top vss dc 0.65

.control
op
let in_ua = i(vtop) * 1e6
let floor_ua = i(vsink) * 1e6
let vgs5_mv = v(floor) * 1000
let vds5_mv = v(d5) * 1000
print in_ua floor_ua vgs5_mv vds5_mv
.endc
.end
