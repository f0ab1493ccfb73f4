* kulsumref top level

.subckt kulsumref vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd

* ptat core with every copy of its mirror and widlar unit: the ladder's ptat share into top,
* m5's bias into d5 and the floor sink from node x of the ntat core
xptat vdd vss pd_n pd pg d1 d5 floor top hold ptat_core

* start-up and power sequencing: pd_n and pd_late are made here, beside the pd pin, and hold
* keeps the output at vss until the core runs
xstart vdd vss pd pd_n pd_late pg d1 d5 hold run startup

* ntat core with its copy into the ladder top
xntat vdd vss pd_n pd_late d5 floor top ntat_core

* trim decode, kit cells, in the port order of its OpenROAD netlist (supplies last)
xdecode
+ sel_coarse0 sel_coarse1 sel_coarse2 sel_coarse3
+ sel_coarse_n0 sel_coarse_n1 sel_coarse_n2 sel_coarse_n3
+ sel_fine0 sel_fine1 sel_fine2 sel_fine3 sel_fine4 sel_fine5 sel_fine6 sel_fine7
+ sel_fine_n0 sel_fine_n1 sel_fine_n2 sel_fine_n3 sel_fine_n4 sel_fine_n5 sel_fine_n6 sel_fine_n7
+ trim0 trim1 trim2 trim3 trim4 trim_en vdd vss
+ trim_decode

* trimmed ladder and its tap switches
xsum vdd vss top
+ sel_coarse0 sel_coarse1 sel_coarse2 sel_coarse3
+ sel_coarse_n0 sel_coarse_n1 sel_coarse_n2 sel_coarse_n3
+ sel_fine0 sel_fine1 sel_fine2 sel_fine3 sel_fine4 sel_fine5 sel_fine6 sel_fine7
+ sel_fine_n0 sel_fine_n1 sel_fine_n2 sel_fine_n3 sel_fine_n4 sel_fine_n5 sel_fine_n6 sel_fine_n7
+ vtap sum_trim

* unity-gain buffer
xbuffer vdd vss pd_late pg vtap vref vref hold run buffer

.ends kulsumref
