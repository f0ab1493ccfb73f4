kulsumref ntat generator alone, biased from ideal ptat currents
* pg and ng sit on copies of the ptat core's mirror diode and widlar unit, each
* carrying 1.75 uA at 27 C in proportion to absolute temperature
* png drives one summing copy, its drain held near the ladder top

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

xpg pg pg vdd vdd sg13_lv_pmos w=32u l=16u ng=2 m=1
bpg pg vss i = 1.75u * (temper + 273.15) / 300.15
xng ng ng vss vss sg13_lv_nmos w=80u l=8u ng=8 m=1
bng vdd ng i = 1.75u * (temper + 273.15) / 300.15

xdut vdd vss pg png ng d5 ntat_core

xcopy top png vdd vdd sg13_lv_pmos w=32u l=16u ng=2 m=1
vtop top level dc 0
vlevel level vss dc 0.65

.control
op
let in_ua = i(vtop) * 1e6
let vgs5_mv = v(xdut.x) * 1000
let vds5_mv = v(d5) * 1000
print in_ua vgs5_mv vds5_mv
.endc
.end
