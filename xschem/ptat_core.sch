v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {widlar pair: m1 one unit, m2 eight units on r1, bulk on vss so v(r1) = ut ln 8} 0 -560 0 0 0.3 0.3 {}
T {one unit, eight 10 um fingers, 640 um2: the pair sets the mismatch, 4x area halves it} -80 -100 0 0 0.2 0.2 {}
T {eight repeated units, no m= so each draws its own mismatch, same 10 um fingers as m1} 160 -100 0 0 0.2 0.2 {}
T {31 rppd units: 54 mV / 30.7 k = 1.75 uA in weak inversion, 1.9 uA simulated at 27 C, set with r2 for the least drift at tt} 420 -100 0 0 0.2 0.2 {}
T {wide cascode, low vgs keeps vds2 above 4 ut when hot, 10 um fingers} 160 -300 0 0 0.2 0.2 {}
T {mirror unit: two 16 um fingers, l = 16 um; the kit models pmos fingers above 20 um wrongly, and more gate area slows start-up} -80 -480 0 0 0.2 0.2 {}
T {narrow long follower lifts vds1 to 4 ut at fast_hot, weak in the ss cold corner} -340 -300 0 0 0.2 0.2 {}
T {sink at a quarter of a widlar unit w/l sets the follower current} -340 -100 0 0 0.2 0.2 {}
T {small: the gate area on pg and ng sets the dominant pole, so more capacitance on d1 lowers the margin} -600 -300 0 0 0.2 0.2 {}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -350 0 0 {name=p9 lab=pd_n}
C {ipin.sym} -700 -320 0 0 {name=p10 lab=pd}
C {iopin.sym} -700 -500 0 0 {name=p3 lab=pg}
C {iopin.sym} -700 -470 0 0 {name=p5 lab=d1}
C {iopin.sym} -700 -440 0 0 {name=p6 lab=d5}
C {iopin.sym} -700 -410 0 0 {name=p7 lab=floor}
C {iopin.sym} -700 -380 0 0 {name=p8 lab=top}
C {opin.sym} -700 -290 0 0 {name=p11 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M1 l=8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=M2[7:0] l=8u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 1 {name=l5 lab=d2}
C {lab_pin.sym} 220 -160 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 260 -130 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 260 -160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 480 -160 0 0 {name=R1[30:0] w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -190 0 0 {name=l9 lab=s2,r1n[29:0]}
C {lab_pin.sym} 480 -130 0 0 {name=l10 lab=r1n[29:0],vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -360 0 0 {name=MC l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -390 0 1 {name=l11 lab=pgc}
C {lab_pin.sym} 220 -360 0 0 {name=l12 lab=d1}
C {lab_pin.sym} 260 -330 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 260 -360 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -520 0 0 {name=M4 l=16u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -490 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 220 -520 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 260 -550 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 260 -520 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=M3 l=16u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l19 lab=d1}
C {lab_pin.sym} -20 -520 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 20 -550 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 -520 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -360 0 0 {name=MF l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -260 -360 0 0 {name=l24 lab=d1}
C {lab_pin.sym} -220 -330 0 1 {name=l25 lab=ng}
C {lab_pin.sym} -220 -360 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -160 0 0 {name=MS l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -190 0 1 {name=l27 lab=ng}
C {lab_pin.sym} -260 -160 0 0 {name=l28 lab=ng}
C {lab_pin.sym} -220 -130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -220 -160 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -520 -360 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -390 0 0 {name=l31 lab=d1}
C {lab_pin.sym} -520 -330 0 0 {name=l32 lab=vss}
T {ptat copy into the ladder top, a = 1: one mirror unit in m4's row} 480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -520 0 0 {name=MA l=16u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -490 0 1 {name=l33 lab=top}
C {lab_pin.sym} 460 -520 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 500 -550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 -520 0 1 {name=l36 lab=vdd}
T {half-unit copy that biases m5 in the ntat core, one finger of the unit, in m4's row} 720 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -520 0 0 {name=MB5 l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -490 0 1 {name=l37 lab=d5}
C {lab_pin.sym} 700 -520 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 740 -550 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 740 -520 0 1 {name=l40 lab=vdd}
T {ptat floor sink for node x of the ntat core, in the widlar array: two stacks, one either side of m1, each two 10/4 um fingers in series; l = 4 um fingers, not the unit, because their threshold moves with the corner against m5 and keeps 1.3 % out of the corner spread} 720 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -240 0 0 {name=MFL[1:0] l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l41 lab=floor,floor}
C {lab_pin.sym} 700 -240 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 740 -210 0 1 {name=l43 lab=fm[1:0]}
C {lab_pin.sym} 740 -240 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -120 0 0 {name=MFLS[1:0] l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -150 0 1 {name=l45 lab=fm[1:0]}
C {lab_pin.sym} 700 -120 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 740 -90 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 740 -120 0 1 {name=l48 lab=vss}
T {power-down clamp of the mirror gate: long, so that it leaks picoamps when off} 960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -520 0 0 {name=MPC l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -550 0 1 {name=lp1 lab=vdd}
C {lab_pin.sym} 940 -520 0 0 {name=lp2 lab=pd_n}
C {lab_pin.sym} 980 -490 0 1 {name=lp3 lab=pg}
C {lab_pin.sym} 980 -520 0 1 {name=lp4 lab=vdd}
T {cuts the cascode path in power-down, so that m2 does not carry the supply across it; narrow for its off leakage} 960 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -380 0 0 {name=MCS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -410 0 1 {name=lp5 lab=pg}
C {lab_pin.sym} 940 -380 0 0 {name=lp6 lab=pd_n}
C {lab_pin.sym} 980 -350 0 1 {name=lp7 lab=pgc}
C {lab_pin.sym} 980 -380 0 1 {name=lp8 lab=vss}
T {power-down clamps of d1 and ng on pd itself, so that the detector lets go of hold before mhc pulls it up; short and narrow, because an on clamp leaks through its gate} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -240 0 0 {name=MD1C l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=lp9 lab=d1}
C {lab_pin.sym} 940 -240 0 0 {name=lp10 lab=pd}
C {lab_pin.sym} 980 -210 0 1 {name=lp11 lab=vss}
C {lab_pin.sym} 980 -240 0 1 {name=lp12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -240 0 0 {name=MNGC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 1 {name=lp13 lab=ng}
C {lab_pin.sym} 1140 -240 0 0 {name=lp14 lab=pd}
C {lab_pin.sym} 1180 -210 0 1 {name=lp15 lab=vss}
C {lab_pin.sym} 1180 -240 0 1 {name=lp16 lab=vss}
T {detector of the running core: sinks hold once d1 is up; d1, not ng, because a copy of ng leaks as much as it carries at ff and 125 C} 960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -80 0 0 {name=MDET l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -110 0 1 {name=lp17 lab=hold}
C {lab_pin.sym} 940 -80 0 0 {name=lp18 lab=d1}
C {lab_pin.sym} 980 -50 0 1 {name=lp19 lab=vss}
C {lab_pin.sym} 980 -80 0 1 {name=lp20 lab=vss}
