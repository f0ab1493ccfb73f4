v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense copy, half the mirror unit, pulls s to vdd once pg is up} -80 -320 0 0 0.2 0.2 {}
T {weak pull-down, two in series: one alone matches mk at ff, -40 C, 1.32 V; gate on pd_n, so its 12 um2 of gate do not leak in power-down} -80 -100 0 0 0.2 0.2 {}
T {diode-connected injection path, w/l 4 so that d1 and d5 charge within a microsecond} 240 -320 0 0 0.2 0.2 {}
T {turn-off device, gate on s, vsg below zero once running} 240 -160 0 0 0.2 0.2 {}
T {inject into d1, not ng: the cascode gate sits on d1, so a charged ng with d1 low can hold the core off} 240 -40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=pd}
C {opin.sym} -400 -150 0 0 {name=p8 lab=pd_n}
C {opin.sym} -400 -120 0 0 {name=p9 lab=pd_late}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=pg}
C {iopin.sym} -400 -270 0 0 {name=p4 lab=d1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=d5}
C {iopin.sym} -400 -90 0 0 {name=p6 lab=hold}
C {opin.sym} -400 -60 0 0 {name=p10 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MK l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=s}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MB[1:0] l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=s,sb}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=pd_n}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=sb,vss}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -280 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -250 0 1 {name=l9 lab=a}
C {lab_pin.sym} 300 -280 0 0 {name=l10 lab=a}
C {lab_pin.sym} 340 -310 0 1 {name=l11 lab=a2}
C {lab_pin.sym} 340 -280 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -120 0 0 {name=MI l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -90 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 300 -120 0 0 {name=l14 lab=s}
C {lab_pin.sym} 340 -150 0 1 {name=l15 lab=a}
C {lab_pin.sym} 340 -120 0 1 {name=l16 lab=vdd}
T {second injection into the ntat core's d5, off with mi} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=MI2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l19 lab=d5}
C {lab_pin.sym} 620 -120 0 0 {name=l20 lab=s}
C {lab_pin.sym} 660 -150 0 1 {name=l21 lab=a}
C {lab_pin.sym} 660 -120 0 1 {name=l22 lab=vdd}
T {series switch that cuts the injection in power-down, on pd itself so that it opens before s is pulled low; its length limits the injection after release} 240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -420 0 0 {name=MDS l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=lp25 lab=vdd}
C {lab_pin.sym} 300 -420 0 0 {name=lp26 lab=pd}
C {lab_pin.sym} 340 -390 0 1 {name=lp27 lab=a2}
C {lab_pin.sym} 340 -420 0 1 {name=lp28 lab=vdd}
T {weak s clamp for power-down, so that the injectors restart the core on release; slow, so that mds is open before s falls} -80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSC l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=lp29 lab=s}
C {lab_pin.sym} -20 100 0 0 {name=lp30 lab=pd_late}
C {lab_pin.sym} 20 130 0 1 {name=lp31 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=lp32 lab=vss}
T {pd_n, then pd_late: long weak inverters to bound the crowbar current of a slow pd edge, mpl at 4 um the weakest; the nmos clamps on pd_late follow the pmos clamps} -80 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPI l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=lp33 lab=vdd}
C {lab_pin.sym} -20 280 0 0 {name=lp34 lab=pd}
C {lab_pin.sym} 20 310 0 1 {name=lp35 lab=pd_n}
C {lab_pin.sym} 20 280 0 1 {name=lp36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MNI l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=lp37 lab=pd_n}
C {lab_pin.sym} -20 360 0 0 {name=lp38 lab=pd}
C {lab_pin.sym} 20 390 0 1 {name=lp39 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=lp40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MPL l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=lp41 lab=vdd}
C {lab_pin.sym} 180 280 0 0 {name=lp42 lab=pd_n}
C {lab_pin.sym} 220 310 0 1 {name=lp43 lab=pd_late}
C {lab_pin.sym} 220 280 0 1 {name=lp44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MNL l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=lp45 lab=pd_late}
C {lab_pin.sym} 180 360 0 0 {name=lp46 lab=pd_n}
C {lab_pin.sym} 220 390 0 1 {name=lp47 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=lp48 lab=vss}
T {hold pull-up: three long pmos in series, tens of nanoamps, so that a dip of d1 after the injection is cut does not release the hold} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 100 0 0 {name=MU[2:0] l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=lp49 lab=u1,u0,vdd}
C {lab_pin.sym} 620 100 0 0 {name=lp50 lab=vss}
C {lab_pin.sym} 660 130 0 1 {name=lp51 lab=hold,u1,u0}
C {lab_pin.sym} 660 100 0 1 {name=lp52 lab=vdd}
T {bootstrap: hold follows vdd from the first millivolts of a ramp} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 260 0 0 {name=CH model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=lc1001 lab=vdd}
C {lab_pin.sym} 640 290 0 0 {name=lc1002 lab=hold}
T {holds the output in power-down; 0.15/2 um, so that it barely fights the detector while d1 falls at pd entry} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MHC l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=lp53 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=lp54 lab=pd_n}
C {lab_pin.sym} 660 430 0 1 {name=lp55 lab=hold}
C {lab_pin.sym} 660 400 0 1 {name=lp56 lab=vdd}
T {run: slow inverter, so that its crowbar current stays small while hold moves} 900 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MRP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=lp57 lab=vdd}
C {lab_pin.sym} 940 100 0 0 {name=lp58 lab=hold}
C {lab_pin.sym} 980 130 0 1 {name=lp59 lab=run}
C {lab_pin.sym} 980 100 0 1 {name=lp60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 180 0 0 {name=MRN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=lp61 lab=run}
C {lab_pin.sym} 940 180 0 0 {name=lp62 lab=hold}
C {lab_pin.sym} 980 210 0 1 {name=lp63 lab=vss}
C {lab_pin.sym} 980 180 0 1 {name=lp64 lab=vss}
