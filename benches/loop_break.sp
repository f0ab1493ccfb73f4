kulsumref loop breaking: hold, then s, forced and swept from vss to vdd
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p

* trim_en low selects code 14, pd low
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vss 1k
rtrim_en trim_en vss 1k
rpd pd vss 1k

xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim_en pd kulsumref

* forcing sources scaled to the supply; the series resistor is 1 TOhm while the other node is swept
vsweep_hold sweep_hold vss dc 0
eforce_hold force_hold vss sweep_hold vss {vdd}
vsense_hold force_hold sense_hold dc 0
rforce_hold sense_hold xdut.hold 1e12
vsweep_s sweep_s vss dc 0
eforce_s force_s vss sweep_s vss {vdd}
vsense_s force_s sense_s dc 0
rforce_s sense_s xdut.xstart.s 1e12

* 1 TOhm from every node to ground and a smaller gmin, as in the noise deck: with the defaults the
* sweeps at ss, -40 C, 1.08 V fell back to a transient operating point
.options gmin=1e-13 rshunt=1e12
.control
set wr_singlescale
alter rforce_hold = 1m
dc vsweep_hold 0 1 0.002
wrdata loop_break_hold.txt v(force_hold) i(vsense_hold)
alter rforce_hold = 1e12
alter rforce_s = 1m
dc vsweep_s 0 1 0.002
wrdata loop_break_s.txt v(force_s) i(vsense_s)
.endc
.end
