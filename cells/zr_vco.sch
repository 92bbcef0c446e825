v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-controlled ring VCO} -400 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IIN}
C {opin.sym} -400 -140 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -100 0 0 {name=p6 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input diode, 16 um2 for matching} 60 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 460 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=T1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IIN}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 860 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 1260 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=P1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=T1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 1660 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 2060 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=P1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 60 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 460 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=P1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 860 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=T2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=IIN}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 1260 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=P1}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=T2}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 1660 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=P2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=T2}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M12 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 2060 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=N2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=N2}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 60 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=P2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M14 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=N2}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=P2}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 860 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=P2}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=N2}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 1260 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 630 0 0 {name=l61 lab=T3}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=IIN}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 1660 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 630 0 0 {name=l65 lab=N3}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=T3}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 2060 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 630 0 0 {name=l69 lab=P3}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=N2}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=T3}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M19 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 60 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=N3}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=N3}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M20 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 460 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=P3}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=P3}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M21 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 860 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=N3}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=P3}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M22 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 1260 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=P3}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=N3}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M23 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 1660 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 930 0 0 {name=l89 lab=T4}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=IIN}
C {lab_pin.sym} 1620 870 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 2060 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 930 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=P3}
C {lab_pin.sym} 2020 870 0 0 {name=l95 lab=T4}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 60 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=N3}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=T4}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M26 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 460 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=OUTN}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=OUTN}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M27 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 860 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=OUTP}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M28 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 1260 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=OUTN}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=OUTP}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M29 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 1660 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=OUTN}
C {lab_pin.sym} 1620 1230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2060 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1170 0 0 {name=l117 lab=P1}
C {lab_pin.sym} 2000 1230 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 60 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1470 0 0 {name=l119 lab=N1}
C {lab_pin.sym} 0 1530 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 460 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1470 0 0 {name=l121 lab=P2}
C {lab_pin.sym} 400 1530 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 860 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1470 0 0 {name=l123 lab=N2}
C {lab_pin.sym} 800 1530 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1260 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1470 0 0 {name=l125 lab=P3}
C {lab_pin.sym} 1200 1530 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1660 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1470 0 0 {name=l127 lab=N3}
C {lab_pin.sym} 1600 1530 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2060 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1470 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 2000 1530 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 60 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 0 1830 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M30 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: mirror line high} 460 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1830 0 0 {name=l133 lab=IIN}
C {lab_pin.sym} 380 1800 0 0 {name=l134 lab=PD_N}
C {lab_pin.sym} 420 1770 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 420 1800 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M31 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: precharges HOLD} 860 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1830 0 0 {name=l137 lab=HOLD}
C {lab_pin.sym} 780 1800 0 0 {name=l138 lab=PD_N}
C {lab_pin.sym} 820 1770 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 820 1800 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M32 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak stack: sets the 1 us hold} 1260 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l141 lab=HOLD}
C {lab_pin.sym} 1180 1800 0 0 {name=l142 lab=PD_N}
C {lab_pin.sym} 1220 1830 0 0 {name=l143 lab=HOLDS}
C {lab_pin.sym} 1220 1800 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M33 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak stack: sets the 1 us hold} 1660 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1770 0 0 {name=l145 lab=HOLDS}
C {lab_pin.sym} 1580 1800 0 0 {name=l146 lab=PD_N}
C {lab_pin.sym} 1620 1830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=C9 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {hold timing cap} 2060 1760 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1770 0 0 {name=l149 lab=HOLD}
C {lab_pin.sym} 2000 1830 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M34 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: low PD leakage} 60 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2130 0 0 {name=l151 lab=RUN}
C {lab_pin.sym} -20 2100 0 0 {name=l152 lab=HOLD}
C {lab_pin.sym} 20 2070 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 20 2100 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate: on in PD} 460 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 0 {name=l155 lab=RUN}
C {lab_pin.sym} 380 2100 0 0 {name=l156 lab=HOLD}
C {lab_pin.sym} 420 2130 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 420 2100 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M36 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: limits the sink current} 860 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2070 0 0 {name=l159 lab=IIN}
C {lab_pin.sym} 780 2100 0 0 {name=l160 lab=PD_N}
C {lab_pin.sym} 820 2130 0 0 {name=l161 lab=SINK}
C {lab_pin.sym} 820 2100 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M37 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate: on in PD} 1260 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 0 {name=l163 lab=SINK}
C {lab_pin.sym} 1180 2100 0 0 {name=l164 lab=HOLD}
C {lab_pin.sym} 1220 2130 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M38 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds N1 low until release} 1660 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2070 0 0 {name=l167 lab=N1}
C {lab_pin.sym} 1580 2100 0 0 {name=l168 lab=HOLD}
C {lab_pin.sym} 1620 2130 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1620 2100 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=M39 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steers tail 1 into P1 until release} 2060 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2130 0 0 {name=l171 lab=P1}
C {lab_pin.sym} 1980 2100 0 0 {name=l172 lab=RUN}
C {lab_pin.sym} 2020 2070 0 0 {name=l173 lab=T1}
C {lab_pin.sym} 2020 2100 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M40 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy: balances the hold switch} 60 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l175 lab=P1}
C {lab_pin.sym} -20 2400 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 20 2430 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=M41 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: balances the steering switch} 460 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2430 0 0 {name=l179 lab=N1}
C {lab_pin.sym} 380 2400 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 420 2370 0 0 {name=l181 lab=T1}
C {lab_pin.sym} 420 2400 0 0 {name=l182 lab=VDD}
