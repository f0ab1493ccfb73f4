kulsumref output noise, 10 Hz to 100 kHz, default code
.include $ROOT/spice/kulsumref.spice

vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 1
vground vss 0 dc 0
cload vref vss 10p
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

* one ladder unit on its own, to show that the rppd model makes thermal noise in this run. the
* current source is noiseless and stays at zero until the unit's resistance is read after the
* noise run, and bcelsius gives the run's temperature.
vunit unit_drive 0 dc 0 ac 0
xunit unit_drive unit vss rppd w=2e-6 l=7.4e-6 m=1 b=0
iunit 0 unit dc 0
bcelsius celsius 0 v = temper

* the operating points go through gmin stepping with 1 TOhm from every node to ground, as in the
* other operating-point decks; at slow_cold Newton from zero put vref on a false point (2.4 mVrms of
* noise) and the second operating point ran for more than 18 minutes. KLU is not set, because it
* breaks .noise
.options noopiter rshunt=1e12

.control
* the last argument asks for each device's sources, written to a file to keep them out of the log
noise v(vref) vsupply dec 20 10 100k 1
setplot noise2
print all > noise_sources.txt
let vrms_uv = onoise_total * 1e6
print vrms_uv
destroy all
noise v(unit) vunit dec 20 10 100k
setplot noise2
let unit_uv = onoise_total * 1e6
print unit_uv
destroy all
alter iunit dc = 10u
op
let unit_ohm = (v(unit) - v(unit_drive)) / 10u
let unit_celsius = v(celsius)
print unit_ohm
print unit_celsius
.endc
.end
