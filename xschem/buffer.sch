v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {w/l of the core mirror unit, so about one unit of ptat current, in two 4 um fingers at l = 4 um} -20 -580 0 0 0.2 0.2 {}
T {2 um fingers like tail and sink} 50 -130 0 0 0.2 0.2 {}
T {w/l 1 for headroom, 36 um2 for offset} 240 -580 0 0 0.2 0.2 {}
T {diode side, sized as m4} 560 -540 0 0 0.2 0.2 {}
T {144 um2 for offset, weak inversion} 180 -230 0 0 0.2 0.2 {}
T {matches m1} 660 -345 0 0 0.2 0.2 {}
T {one finger, 1 ua tail} 500 -100 0 0 0.2 0.2 {}
T {15x m4 w/l balances stage1} 840 -580 0 0 0.2 0.2 {}
T {short l keeps p2 high} 840 -560 0 0 0.2 0.2 {}
T {7 fingers, about 8 ua} 950 -95 0 0 0.2 0.2 {}
T {about 30k, puts the zero above ugf} 1250 -390 0 0 0.2 0.2 {}
T {3 pf, ugf near 0.75 mhz} 1250 -280 0 0 0.2 0.2 {}
T {stage1 runs to m6 and r1} 1060 40 0 0 0.2 0.2 {}
T {short mirror net} 1210 40 0 0 0.2 0.2 {}
T {short tail net} 1360 40 0 0 0.2 0.2 {}
T {output wire and mim bottom plate} 1510 40 0 0 0.2 0.2 {}
N 20 -410 20 -320 {lab=nbias}
N 20 -320 20 -230 {lab=nbias}
N 20 -320 -60 -320 {lab=nbias}
N -60 -320 -60 -200 {lab=nbias}
N -60 -200 -20 -200 {lab=nbias}
N 320 -410 320 -370 {lab=stage1}
N 320 -370 320 -330 {lab=stage1}
N 320 -370 360 -370 {lab=stage1}
N 620 -410 620 -370 {lab=mirror}
N 620 -370 620 -330 {lab=mirror}
N 620 -370 660 -370 {lab=mirror}
N 320 -270 320 -250 {lab=tail}
N 320 -250 470 -250 {lab=tail}
N 470 -250 620 -250 {lab=tail}
N 620 -250 620 -270 {lab=tail}
N 470 -250 470 -190 {lab=tail}
N 920 -410 920 -300 {lab=out}
N 920 -300 920 -190 {lab=out}
N 920 -300 980 -300 {lab=out}
N 1100 -350 1100 -330 {lab=comp}
N 1100 -330 1100 -310 {lab=comp}
N 1100 -330 1130 -330 {lab=comp}
N 20 -470 20 -490 {lab=vdd}
N -20 -440 -40 -440 {lab=pg}
N 20 -440 40 -440 {lab=vdd}
N 20 -170 20 -150 {lab=vss}
N 20 -200 40 -200 {lab=vss}
N 320 -470 320 -490 {lab=vdd}
N 280 -440 260 -440 {lab=mirror}
N 320 -440 340 -440 {lab=vdd}
N 620 -470 620 -490 {lab=vdd}
N 580 -440 560 -440 {lab=mirror}
N 620 -440 640 -440 {lab=vdd}
N 280 -300 260 -300 {lab=inp}
N 320 -300 340 -300 {lab=vss}
N 580 -300 560 -300 {lab=inn}
N 620 -300 640 -300 {lab=vss}
N 430 -160 410 -160 {lab=nbias}
N 470 -130 470 -110 {lab=vss}
N 470 -160 490 -160 {lab=vss}
N 920 -470 920 -490 {lab=vdd}
N 880 -440 860 -440 {lab=stage1}
N 920 -440 940 -440 {lab=vdd}
N 880 -160 860 -160 {lab=nbias}
N 920 -130 920 -110 {lab=vss}
N 920 -160 940 -160 {lab=vss}
N 1100 -410 1100 -430 {lab=stage1}
N 1100 -250 1100 -230 {lab=out}
N 1100 -70 1100 -90 {lab=stage1}
N 1100 -10 1100 10 {lab=vss}
N 1250 -70 1250 -90 {lab=mirror}
N 1250 -10 1250 10 {lab=vss}
N 1400 -70 1400 -90 {lab=tail}
N 1400 -10 1400 10 {lab=vss}
N 1550 -70 1550 -90 {lab=out}
N 1550 -10 1550 10 {lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p8 lab=pd_late}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=hold}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M8
l=4u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M9
l=4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=M4
l=6u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=M3
l=6u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M1
l=4u
w=36u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M2
l=4u
w=36u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -160 0 0 {name=M5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -440 0 0 {name=M6
l=2u
w=30u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -160 0 0 {name=M7
l=4u
w=14u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1100 -380 0 0 {name=R1
w=0.5e-6
l=58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1100 -280 0 0 {name=C1
model=cap_cmim
w=45.0e-6
l=45.0e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1100 -40 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1250 -40 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 -40 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1550 -40 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -440 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 40 -440 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -320 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -490 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -440 0 0 {name=l8 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 340 -440 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -370 0 1 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 620 -490 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -440 0 0 {name=l12 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 640 -440 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -370 0 1 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 260 -300 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -300 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 -300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 -250 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 410 -160 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 470 -110 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 -160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -490 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -440 0 0 {name=l24 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 940 -440 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 -160 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -110 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -160 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -430 0 1 {name=l30 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1130 -330 0 1 {name=l31 sig_type=std_logic lab=comp}
C {lab_pin.sym} 1100 -230 0 1 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 -90 0 1 {name=l33 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1100 10 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 -90 0 1 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1250 10 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -90 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 10 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 -90 0 1 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 1550 10 0 1 {name=l40 sig_type=std_logic lab=vss}
T {holds stage1 at vdd, so the output stays off, until run rises} 840 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -640 0 0 {name=MH l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -610 0 1 {name=lh1 lab=stage1}
C {lab_pin.sym} 880 -640 0 0 {name=lh2 lab=run}
C {lab_pin.sym} 920 -670 0 1 {name=lh3 lab=vdd}
C {lab_pin.sym} 920 -640 0 1 {name=lh4 lab=vdd}
T {output hold from hold itself, which follows vdd from the start of a ramp; a gate behind an inverter from run lagged vdd below 0.5 V and let the output rise} 1200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=lp17 lab=out}
C {lab_pin.sym} 1380 -600 0 0 {name=lp18 lab=hold}
C {lab_pin.sym} 1420 -570 0 1 {name=lp19 lab=vss}
C {lab_pin.sym} 1420 -600 0 1 {name=lp20 lab=vss}
T {power-down clamp of the bias diode, short and narrow} 1200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MBC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=lp21 lab=nbias}
C {lab_pin.sym} 1380 -400 0 0 {name=lp22 lab=pd_late}
C {lab_pin.sym} 1420 -370 0 1 {name=lp23 lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=lp24 lab=vss}
