v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=PD_N}
C {opin.sym} -400 -140 0 0 {name=p4 lab=IB_GEN0}
C {opin.sym} -400 -120 0 0 {name=p5 lab=IB_GEN1}
C {opin.sym} -400 -100 0 0 {name=p6 lab=IB_GEN2}
C {opin.sym} -400 -80 0 0 {name=p7 lab=IB_GEN3}
C {opin.sym} -400 -60 0 0 {name=p8 lab=IB_OTA_A}
C {opin.sym} -400 -40 0 0 {name=p9 lab=IB_OTA_B}
C {opin.sym} -400 -20 0 0 {name=p10 lab=IB_RST_A}
C {opin.sym} -400 0 0 0 {name=p11 lab=IB_RST_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit diode, weak inversion} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8x unit sets dVGS across R} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=NDRAIN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=NSRC}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 2u, small gate area for settling} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=PBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3, 1:1 loop} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=NBIAS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1.4 MOhm total sets 50 nA} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=NSRC}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=RTAP1}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series segment} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=RTAP1}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=RTAP2}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series segment} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=RTAP2}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=RTAP3}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series segment} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=RTAP3}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD_N inverter, long for leakage} 840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=PD_N}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=PD_B}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L leaks least in this kit} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=PD_B}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=PD_N}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, L 0.5u limits leakage} 1640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=PD_N}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=PBIAS}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, L 0.5u limits leakage} 2040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=NBIAS}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=PD_B}
C {lab_pin.sym} 2020 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds start-up off in power-down} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=KICK}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=PD_B}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M10 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 25 nA} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=PD_B}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=PULL}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M11 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second half of weak pull-up} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=PULL}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=PD_B}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=KICK}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M12 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x unit overpowers pull-up} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=KICK}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injects only while NBIAS is low} 1640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=INJECT}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=KICK}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=NBIAS}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pass blocks leakage in power-down} 2040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=PBIAS}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=PD_B}
C {lab_pin.sym} 2020 630 0 0 {name=l63 lab=INJECT}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {wire to eight output mirrors} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=PBIAS}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {local wire} 440 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l67 lab=NBIAS}
C {lab_pin.sym} 400 930 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS: NMOS off-leakage is 5 nA at ff_hot} 840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l69 lab=PBIAS}
C {lab_pin.sym} 780 900 0 0 {name=l70 lab=PD_B}
C {lab_pin.sym} 820 930 0 0 {name=l71 lab=NDRAIN}
C {lab_pin.sym} 820 900 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M23 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 1220 930 0 0 {name=l75 lab=IB_GEN0}
C {lab_pin.sym} 1220 900 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M24 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 870 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l78 lab=PBIAS}
C {lab_pin.sym} 1620 930 0 0 {name=l79 lab=IB_GEN1}
C {lab_pin.sym} 1620 900 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M25 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 2040 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=PBIAS}
C {lab_pin.sym} 2020 930 0 0 {name=l83 lab=IB_GEN2}
C {lab_pin.sym} 2020 900 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M26 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=PBIAS}
C {lab_pin.sym} 20 1230 0 0 {name=l87 lab=IB_GEN3}
C {lab_pin.sym} 20 1200 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M27 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=PBIAS}
C {lab_pin.sym} 420 1230 0 0 {name=l91 lab=IB_OTA_A}
C {lab_pin.sym} 420 1200 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M28 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l94 lab=PBIAS}
C {lab_pin.sym} 820 1230 0 0 {name=l95 lab=IB_OTA_B}
C {lab_pin.sym} 820 1200 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M29 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=PBIAS}
C {lab_pin.sym} 1220 1230 0 0 {name=l99 lab=IB_RST_A}
C {lab_pin.sym} 1220 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M30 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l102 lab=PBIAS}
C {lab_pin.sym} 1620 1230 0 0 {name=l103 lab=IB_RST_B}
C {lab_pin.sym} 1620 1200 0 0 {name=l104 lab=VDD}
