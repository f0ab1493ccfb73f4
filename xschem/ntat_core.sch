v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {weak inversion, short: its floor-driven vgs stays above 80 mV at fast_hot} -80 -100 0 0 0.2 0.2 {}
T {short narrow follower drives the floor node, vds5 = vgs5 + vgs6} 240 -300 0 0 0.2 0.2 {}
T {78 rppd units, i_n = vgs5 / 77 k, sets the slope at tt} 500 -100 0 0 0.2 0.2 {}
T {diode carrying i_n plus the floor, mirror unit: 2 x 16 um, l = 16 um} 240 -480 0 0 0.2 0.2 {}
T {dominant pole of the ntat loop, sized at fast_hot} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -500 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -530 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -410 0 0 {name=p6 lab=pd_n}
C {ipin.sym} -500 -380 0 0 {name=p7 lab=pd_late}
C {iopin.sym} -500 -500 0 0 {name=p3 lab=d5}
C {iopin.sym} -500 -470 0 0 {name=p4 lab=floor}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=d5}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=floor}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -260 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -290 0 1 {name=l9 lab=png}
C {lab_pin.sym} 300 -260 0 0 {name=l10 lab=d5}
C {lab_pin.sym} 340 -230 0 1 {name=l11 lab=floor}
C {lab_pin.sym} 340 -260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -440 0 0 {name=MPN l=16u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -410 0 1 {name=l13 lab=png}
C {lab_pin.sym} 300 -440 0 0 {name=l14 lab=png}
C {lab_pin.sym} 340 -470 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 340 -440 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/rppd.sym} 560 -160 0 0 {name=R2[77:0] w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -190 0 0 {name=l17 lab=floor,r2n[76:0]}
C {lab_pin.sym} 560 -130 0 0 {name=l18 lab=r2n[76:0],vss}
C {sg13g2_pr/cap_cmim.sym} -300 -260 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -290 0 0 {name=l23 lab=d5}
C {lab_pin.sym} -300 -230 0 0 {name=l24 lab=vss}
T {ntat copy into the ladder top, b = 1: one mirror unit in mpn's row} 560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=MBN l=16u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -410 0 1 {name=l25 lab=top}
C {lab_pin.sym} 540 -440 0 0 {name=l26 lab=png}
C {lab_pin.sym} 580 -470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -440 0 1 {name=l28 lab=vdd}
T {power-down clamp of png: long, so that it leaks picoamps when off} 800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=MPNC l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=lp1 lab=vdd}
C {lab_pin.sym} 780 -440 0 0 {name=lp2 lab=pd_n}
C {lab_pin.sym} 820 -410 0 1 {name=lp3 lab=png}
C {lab_pin.sym} 820 -440 0 1 {name=lp4 lab=vdd}
T {power-down clamp of d5: short and narrow for its gate leakage when on} 800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=MD5C l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=lp5 lab=d5}
C {lab_pin.sym} 780 -240 0 0 {name=lp6 lab=pd_late}
C {lab_pin.sym} 820 -210 0 1 {name=lp7 lab=vss}
C {lab_pin.sym} 820 -240 0 1 {name=lp8 lab=vss}
