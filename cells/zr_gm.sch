v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rppd-degenerated transconductor} -400 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=VIN}
C {opin.sym} -400 -100 0 0 {name=p6 lab=IOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L: low leakage} 60 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD_N}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M16 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L: low leakage} 460 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PD_N}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB diode, long: low leakage} 860 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of IB} 1260 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS bias diode, 2 units} 1660 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 2 units: 0.1 uA} 2060 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage 1 unit: half the tail} 60 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=GATE}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide pair: low VSG and offset} 460 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=AD}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=FB}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide pair: low VSG and offset} 860 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 0 {name=l33 lab=A}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=VIN}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long load: low gm, low offset} 1260 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=AD}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=AD}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M9 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long load: low gm, low offset} 1660 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=A}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=AD}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M10 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M8 at half the tail} 2060 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=GATE}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=A}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M11 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass device: long, low PD leakage} 60 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=IOUT}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=GATE}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=FB}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {Miller cap from the follower output} 460 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=FB}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=A}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 860 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 0 {name=l55 lab=FB}
C {lab_pin.sym} 800 630 0 0 {name=l56 lab=R1}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R2 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1260 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l57 lab=R1}
C {lab_pin.sym} 1200 630 0 0 {name=l58 lab=R2}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R3 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1660 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 570 0 0 {name=l59 lab=R2}
C {lab_pin.sym} 1600 630 0 0 {name=l60 lab=R3}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R4 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2060 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 570 0 0 {name=l61 lab=R3}
C {lab_pin.sym} 2000 630 0 0 {name=l62 lab=R4}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R5 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 60 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l63 lab=R4}
C {lab_pin.sym} 0 930 0 0 {name=l64 lab=R5}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R6 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 460 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l65 lab=R5}
C {lab_pin.sym} 400 930 0 0 {name=l66 lab=R6}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R7 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 860 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l67 lab=R6}
C {lab_pin.sym} 800 930 0 0 {name=l68 lab=R7}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R8 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1260 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=l69 lab=R7}
C {lab_pin.sym} 1200 930 0 0 {name=l70 lab=R8}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R9 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1660 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 870 0 0 {name=l71 lab=R8}
C {lab_pin.sym} 1600 930 0 0 {name=l72 lab=R9}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R10 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2060 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 870 0 0 {name=l73 lab=R9}
C {lab_pin.sym} 2000 930 0 0 {name=l74 lab=R10}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R11 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 60 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l75 lab=R10}
C {lab_pin.sym} 0 1230 0 0 {name=l76 lab=R11}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R12 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 460 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l77 lab=R11}
C {lab_pin.sym} 400 1230 0 0 {name=l78 lab=R12}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R13 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 860 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l79 lab=R12}
C {lab_pin.sym} 800 1230 0 0 {name=l80 lab=R13}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=R14 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1260 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l81 lab=R13}
C {lab_pin.sym} 1200 1230 0 0 {name=l82 lab=R14}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R15 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1660 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1170 0 0 {name=l83 lab=R14}
C {lab_pin.sym} 1600 1230 0 0 {name=l84 lab=R15}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R16 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2060 1160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1170 0 0 {name=l85 lab=R15}
C {lab_pin.sym} 2000 1230 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: PMOS bias off} 60 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 0 {name=l87 lab=PB}
C {lab_pin.sym} -20 1500 0 0 {name=l88 lab=PD_N}
C {lab_pin.sym} 20 1470 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD: IB line low} 460 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 0 {name=l91 lab=IB}
C {lab_pin.sym} 380 1500 0 0 {name=l92 lab=PDB}
C {lab_pin.sym} 420 1530 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD: pass device off, long for low leakage} 860 1460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 0 {name=l95 lab=GATE}
C {lab_pin.sym} 780 1500 0 0 {name=l96 lab=PDB}
C {lab_pin.sym} 820 1530 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l98 lab=VSS}
