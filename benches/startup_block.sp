kulsumref start-up block alone, injection into d1 with the core running and with the core off
* running: pg sits on a copy of the core's pmos diode at the core current, and d1
* is held at 0.3 V, below its lowest running level, where the turn-off device leaks most
* off: pg is pulled to vdd, where the diode leaves it with no current, and d1 is low

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* core running
xdiode pg_run pg_run vdd vdd sg13_lv_pmos w=16u l=16u ng=1 m=1
ibias pg_run vss dc 2u
xrun vdd vss pg_run d1_run startup
vrun d1_run held_run dc 0
rrun held_run level_run 1k
vlevel level_run vss dc 0.3

* core off
rpull vdd pg_off 100k
xoff vdd vss pg_off d1_off startup
voff d1_off held_off dc 0
roff held_off vss 1k

.control
op
let residual_na = abs(i(vrun)) * 1e9
let inject_ua = i(voff) * 1e6
print residual_na inject_ua
.endc
.end
