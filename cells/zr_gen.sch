v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT and reference generator} -400 -500 0 0 0.6 0.6 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=IB0}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=IB1}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=IB2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=IB3}
C {opin.sym} -400 -190 0 0 {name=p8 lab=VPTAT}
C {opin.sym} -400 -160 0 0 {name=p9 lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter, long L: low leakage} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter, long L: low leakage} 460 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PD_N}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks PB at VDD in power-down} 860 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PD_N}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VPTAT in power-down} 1260 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VPTAT}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VREF in power-down} 1660 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps P1 in power-down} 2060 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=P1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M7 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB0 diode, sized with M31} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=IB0}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=IB0}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M8 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB1 diode} 460 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 220 0 0 {name=l29 lab=IB1}
C {lab_pin.sym} 380 250 0 0 {name=l30 lab=IB1}
C {lab_pin.sym} 420 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M9 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked diodes give cascode bias} 860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=IB2}
C {lab_pin.sym} 780 250 0 0 {name=l34 lab=IB2}
C {lab_pin.sym} 820 280 0 0 {name=l35 lab=CB}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M10 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked diodes give cascode bias} 1260 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 220 0 0 {name=l37 lab=CB}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=CB}
C {lab_pin.sym} 1220 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M11 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {spare input, load only} 1660 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 220 0 0 {name=l41 lab=IB3}
C {lab_pin.sym} 1580 250 0 0 {name=l42 lab=IB3}
C {lab_pin.sym} 1620 280 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 250 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=M12 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: PB current flat over VDD} 2060 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 220 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 1980 250 0 0 {name=l46 lab=IB2}
C {lab_pin.sym} 2020 280 0 0 {name=l47 lab=PBC}
C {lab_pin.sym} 2020 250 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M13 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies IB1 to PMOS side} 60 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=PBC}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=IB1}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M14 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit 1u/2u, small gate load} 460 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 420 530 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M15 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 3x PB} 860 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M16 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dense side of pair, own well} 1260 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=S1}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=D1}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M17 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6x W of M16 for delta VGS} 1660 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=S1}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=P1}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M18 l=8u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M19} 2060 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 470 0 0 {name=l69 lab=D1}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 2020 530 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 500 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M19 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M18} 60 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 0 {name=l73 lab=P1}
C {lab_pin.sym} -20 750 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 20 780 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M20 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 3x PB} 460 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 720 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 380 750 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 420 780 0 0 {name=l79 lab=S2}
C {lab_pin.sym} 420 750 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=M21 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dense side of pair, own well} 860 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 720 0 0 {name=l81 lab=S2}
C {lab_pin.sym} 780 750 0 0 {name=l82 lab=P1}
C {lab_pin.sym} 820 780 0 0 {name=l83 lab=D2}
C {lab_pin.sym} 820 750 0 0 {name=l84 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M22 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6x W of M21 for delta VGS} 1260 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 720 0 0 {name=l85 lab=S2}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=VPTAT}
C {lab_pin.sym} 1220 780 0 0 {name=l87 lab=VPTAT}
C {lab_pin.sym} 1220 750 0 0 {name=l88 lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M23 l=8u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M24} 1660 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 720 0 0 {name=l89 lab=D2}
C {lab_pin.sym} 1580 750 0 0 {name=l90 lab=D2}
C {lab_pin.sym} 1620 780 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 750 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M24 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M23} 2060 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 720 0 0 {name=l93 lab=VPTAT}
C {lab_pin.sym} 1980 750 0 0 {name=l94 lab=D2}
C {lab_pin.sym} 2020 780 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 750 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M25 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds divider, M26 and M28} 60 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=PB}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=VC}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M26 l=2.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L sets zero slope of VC, own well} 460 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=VC}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=VPTAT}
C {lab_pin.sym} 420 1030 0 0 {name=l103 lab=X}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=VC}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M27 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixes M26 current at IB0} 860 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=X}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=IB0}
C {lab_pin.sym} 820 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M28 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt, takes the spare current} 1260 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 0 {name=l109 lab=VC}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R1 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l113 lab=VC}
C {lab_pin.sym} 0 1430 0 0 {name=l114 lab=RT1}
C {sg13g2_pr/rppd.sym} 150 1400 0 0 {name=R2 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1370 0 0 {name=l115 lab=RT1}
C {lab_pin.sym} 150 1430 0 0 {name=l116 lab=RT2}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=R3 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 0 {name=l117 lab=RT2}
C {lab_pin.sym} 300 1430 0 0 {name=l118 lab=RT3}
C {sg13g2_pr/rppd.sym} 450 1400 0 0 {name=R4 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 1370 0 0 {name=l119 lab=RT3}
C {lab_pin.sym} 450 1430 0 0 {name=l120 lab=RT4}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R5 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l121 lab=RT4}
C {lab_pin.sym} 600 1430 0 0 {name=l122 lab=VREF}
C {sg13g2_pr/rppd.sym} 750 1400 0 0 {name=R6 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 1370 0 0 {name=l123 lab=VREF}
C {lab_pin.sym} 750 1430 0 0 {name=l124 lab=RB1}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=R7 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1370 0 0 {name=l125 lab=RB1}
C {lab_pin.sym} 900 1430 0 0 {name=l126 lab=RB2}
C {sg13g2_pr/rppd.sym} 1050 1400 0 0 {name=R8 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 1370 0 0 {name=l127 lab=RB2}
C {lab_pin.sym} 1050 1430 0 0 {name=l128 lab=RB3}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=R9 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l129 lab=RB3}
C {lab_pin.sym} 1200 1430 0 0 {name=l130 lab=RB4}
C {sg13g2_pr/rppd.sym} 1350 1400 0 0 {name=R10 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 1370 0 0 {name=l131 lab=RB4}
C {lab_pin.sym} 1350 1430 0 0 {name=l132 lab=RB5}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=R11 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l133 lab=RB5}
C {lab_pin.sym} 1500 1430 0 0 {name=l134 lab=RB6}
C {sg13g2_pr/rppd.sym} 1650 1400 0 0 {name=R12 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 1370 0 0 {name=l180 lab=RB6}
C {lab_pin.sym} 1650 1430 0 0 {name=l181 lab=VSS}
T {twelve matched 203k units, VREF = 7/12 of VC} 0 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
T {VPTAT filter, 0.22 pF} 40 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1670 0 0 {name=l135 lab=VPTAT}
C {lab_pin.sym} 0 1730 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1700 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
T {VREF filter, 0.22 pF} 340 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1670 0 0 {name=l137 lab=VREF}
C {lab_pin.sym} 300 1730 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
T {X pole dominant: keeps M26/M28 loop stable} 640 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1670 0 0 {name=l139 lab=X}
C {lab_pin.sym} 600 1730 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1700 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l141 lab=VPTAT}
C {lab_pin.sym} 1000 1730 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l143 lab=VREF}
C {lab_pin.sym} 1200 1730 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1700 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1670 0 0 {name=l145 lab=P1}
C {lab_pin.sym} 1400 1730 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 1700 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 0 {name=l147 lab=PB}
C {lab_pin.sym} 1600 1730 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 1700 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 0 {name=l149 lab=X}
C {lab_pin.sym} 1800 1730 0 0 {name=l150 lab=VSS}
T {estimated wire loads} 1000 1620 0 0 0.2 0.2 {}
