kulsumref sum and trim block alone, tap voltage at each of the 32 codes
* top is fed 4 uA, the sum of the two cores' copies, and every select is driven through 1 kOhm

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

itop vdd top dc 4u

vcoarse0 drive_coarse0 0 dc 0
rcoarse0 drive_coarse0 sel_coarse0 1k
vcoarse1 drive_coarse1 0 dc 0
rcoarse1 drive_coarse1 sel_coarse1 1k
vcoarse2 drive_coarse2 0 dc 0
rcoarse2 drive_coarse2 sel_coarse2 1k
vcoarse3 drive_coarse3 0 dc 0
rcoarse3 drive_coarse3 sel_coarse3 1k
vcoarse_n0 drive_coarse_n0 0 dc 0
rcoarse_n0 drive_coarse_n0 sel_coarse_n0 1k
vcoarse_n1 drive_coarse_n1 0 dc 0
rcoarse_n1 drive_coarse_n1 sel_coarse_n1 1k
vcoarse_n2 drive_coarse_n2 0 dc 0
rcoarse_n2 drive_coarse_n2 sel_coarse_n2 1k
vcoarse_n3 drive_coarse_n3 0 dc 0
rcoarse_n3 drive_coarse_n3 sel_coarse_n3 1k
vfine0 drive_fine0 0 dc 0
rfine0 drive_fine0 sel_fine0 1k
vfine1 drive_fine1 0 dc 0
rfine1 drive_fine1 sel_fine1 1k
vfine2 drive_fine2 0 dc 0
rfine2 drive_fine2 sel_fine2 1k
vfine3 drive_fine3 0 dc 0
rfine3 drive_fine3 sel_fine3 1k
vfine4 drive_fine4 0 dc 0
rfine4 drive_fine4 sel_fine4 1k
vfine5 drive_fine5 0 dc 0
rfine5 drive_fine5 sel_fine5 1k
vfine6 drive_fine6 0 dc 0
rfine6 drive_fine6 sel_fine6 1k
vfine7 drive_fine7 0 dc 0
rfine7 drive_fine7 sel_fine7 1k
vfine_n0 drive_fine_n0 0 dc 0
rfine_n0 drive_fine_n0 sel_fine_n0 1k
vfine_n1 drive_fine_n1 0 dc 0
rfine_n1 drive_fine_n1 sel_fine_n1 1k
vfine_n2 drive_fine_n2 0 dc 0
rfine_n2 drive_fine_n2 sel_fine_n2 1k
vfine_n3 drive_fine_n3 0 dc 0
rfine_n3 drive_fine_n3 sel_fine_n3 1k
vfine_n4 drive_fine_n4 0 dc 0
rfine_n4 drive_fine_n4 sel_fine_n4 1k
vfine_n5 drive_fine_n5 0 dc 0
rfine_n5 drive_fine_n5 sel_fine_n5 1k
vfine_n6 drive_fine_n6 0 dc 0
rfine_n6 drive_fine_n6 sel_fine_n6 1k
vfine_n7 drive_fine_n7 0 dc 0
rfine_n7 drive_fine_n7 sel_fine_n7 1k

xdut vdd vss top
+ sel_coarse0 sel_coarse1 sel_coarse2 sel_coarse3
+ sel_coarse_n0 sel_coarse_n1 sel_coarse_n2 sel_coarse_n3
+ sel_fine0 sel_fine1 sel_fine2 sel_fine3 sel_fine4 sel_fine5 sel_fine6 sel_fine7
+ sel_fine_n0 sel_fine_n1 sel_fine_n2 sel_fine_n3 sel_fine_n4 sel_fine_n5 sel_fine_n6 sel_fine_n7
+ vtap sum_trim

* one coarse and one fine gate closed at each code, as trim_decode drives them;
* plots are destroyed before every point so that an operating point that did not
* solve cannot pass on the previous code's tap
.control
set wr_singlescale
set appendwrite
let high = @vsupply[dc]
let code = 0
repeat 32
  let group = floor(code / 8)
  let fine = code - 8 * group
  foreach index 0 1 2 3
    let on = group eq $index
    let level = high * on
    let level_n = high * (1 - on)
    alter vcoarse$index dc = $&level
    alter vcoarse_n$index dc = $&level_n
  end
  foreach index 0 1 2 3 4 5 6 7
    let on = fine eq $index
    let level = high * on
    let level_n = high * (1 - on)
    alter vfine$index dc = $&level
    alter vfine_n$index dc = $&level_n
  end
  destroy all
  op
  let point = code
  wrdata ladder_table.txt point v(vtap)
  let code = code + 1
end
.endc

.end
