v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential-to-CMOS restorer} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes IB from zr_bias} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of IB, 50 nA} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=SWTAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail reference} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PTAIL}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=PTAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives a 0.1 uA tail} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PTAIL}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small to load the ring lightly} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=DA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M5} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=DB}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate area for speed} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=DA}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=DA}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate area for speed} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=DB}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 keeps this branch cheap} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=SWPUP}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns pull-up current around} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=PUP}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=PUP}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M10 for output slew} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=PUP}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=AMP}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M12 l=0.3u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x M7, matches pull-up} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=AMP}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=DA}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak: limits crowbar current} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=AMP}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=MID}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak: limits crowbar current} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=MID}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=AMP}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=FOOT}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L: least off-leakage} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=FOOT}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=PD_N}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3u: short PMOS leaks} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=MID}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=OUT}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the clock buffer} 1640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=MID}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD_N inverter} 2040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=PD_N}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=PD_B}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L: least off-leakage} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=PD_B}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=PD_N}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, tail off} 440 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=PD_N}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=PTAIL}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, pull-up off} 840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=PD_N}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=PUP}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=IB}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=PD_B}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds OUT low} 1640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=AMP}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=PD_B}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS switch: NMOS off-leakage is high} 2040 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=PTAIL}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=PD_B}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=SWTAIL}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS switch: NMOS off-leakage is high} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=PUP}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=PD_B}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=SWPUP}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {local wire} 440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l101 lab=AMP}
C {lab_pin.sym} 400 1230 0 0 {name=l102 lab=VSS}
