v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sense copy, half the mirror unit, pulls s to vdd once pg is up} -80 -320 0 0 0.2 0.2 {}
T {weak pull-down, two in series: one alone matches mk at ff, -40 C, 1.32 V} -80 -100 0 0 0.2 0.2 {}
T {diode-connected injection path, w/l 4 so that d1 and d5 charge within a microsecond} 240 -320 0 0 0.2 0.2 {}
T {turn-off device, gate on s, vsg below zero once running} 240 -160 0 0 0.2 0.2 {}
T {inject into d1, not ng: the cascode gate sits on d1, so a charged ng with d1 low can hold the core off} 240 -40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=pg}
C {iopin.sym} -400 -270 0 0 {name=p4 lab=d1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=d5}
C {opin.sym} -400 -210 0 0 {name=p6 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MK l=16u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l1 lab=s}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MB[1:0] l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=s,sb}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=sb,vss}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -280 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -250 0 1 {name=l9 lab=a}
C {lab_pin.sym} 300 -280 0 0 {name=l10 lab=a}
C {lab_pin.sym} 340 -310 0 1 {name=l11 lab=vdd}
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
