kulsumref start-up block alone, injection into d1 and d5 with the core running and with the core off
* running: pg sits on a copy of the core's pmos diode at the core current, and d1 and d5
* are held at 0.3 V, below their lowest running levels, where mi and mi2 leak most
* off: pg is pulled to vdd, where the diode leaves it with no current, and d1 and d5 are low

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* core running
xdiode pg_run pg_run vdd vdd sg13_lv_pmos w=32u l=16u ng=2 m=1
ibias pg_run vss dc 2u
xrun vdd vss vss pdn_run pdl_run pg_run d1_run d5_run hold_run run_run startup
vrun d1_run held_run dc 0
rrun held_run level_run 1k
vrun5 d5_run held_run5 dc 0
rrun5 held_run5 level_run 1k
vlevel level_run vss dc 0.3

* core off
rpull vdd pg_off 100k
xoff vdd vss vss pdn_off pdl_off pg_off d1_off d5_off hold_off run_off startup
voff d1_off held_off dc 0
roff held_off vss 1k
voff5 d5_off held_off5 dc 0
roff5 held_off5 vss 1k

* with the extracted block, a floats between md and the cut-off mi and mi2 at ss, -40 C, where
* gmin and source stepping failed and the transient fallback left 17 nA of false residual.
* 1 TOhm from every node to ground (about 1 pA at a, 0.3 pA at d1 and d5) lets gmin stepping
* finish, as in the other operating-point decks
.options noopiter rshunt=1e12

.control
op
let residual_d1_na = abs(i(vrun)) * 1e9
let residual_d5_na = abs(i(vrun5)) * 1e9
let residual_na = residual_d1_na + residual_d5_na
let inject_ua = i(voff) * 1e6
let inject_d5_ua = i(voff5) * 1e6
let sense_run_v = v(xrun.s)
let sense_off_v = v(xoff.s)
print residual_na residual_d1_na residual_d5_na inject_ua inject_d5_ua sense_run_v sense_off_v
.endc
.end
