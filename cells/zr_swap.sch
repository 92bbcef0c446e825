v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel swap switches} -600 -380 0 0 0.5 0.5 {}
C {iopin.sym} -600 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} -560 0 0 0 {name=p3 lab=SWAP}
C {ipin.sym} -160 -140 0 0 {name=p4 lab=VPTAT}
C {ipin.sym} -160 -110 0 0 {name=p5 lab=VREF}
C {opin.sym} 1760 140 0 0 {name=p6 lab=VA}
C {opin.sym} 1900 110 0 0 {name=p7 lab=VB}
N -600 -260 -380 -260 {}
N -600 260 1820 260 {}
T {select inverter} -470 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -70 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum size, static load only} -280 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 70 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, static load only} -280 72 0 0 0.2 0.2 {}
N -560 0 -420 0 {}
N -420 -70 -420 70 {}
N -380 -40 -380 40 {}
N -380 -70 -380 -100 {}
N -380 -100 -380 -260 {}
N -380 70 -380 100 {}
N -380 100 -380 260 {}
N -380 0 -320 0 {}
C {lab_pin.sym} -320 0 2 0 {name=l1 lab=SWAP_N}
T {V_PTAT to A, V_REF to B while SWAP is low} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {carries the switch at 0.2 to 0.35 V} 30 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 1 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balances injection of MN1} 210 90 0 1 0.2 0.2 {}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=SWAP_N}
N 260 0 280 0 {}
C {lab_pin.sym} 280 0 2 0 {name=l3 lab=SWAP}
N 20 -30 20 -60 {}
N 220 -30 220 -60 {}
N 20 -60 220 -60 {}
N 20 30 20 60 {}
N 220 30 220 60 {}
N 20 60 220 60 {}
N 20 0 30 0 {}
N 30 0 30 -40 {}
N 30 -40 70 -40 {}
C {lab_pin.sym} 70 -40 2 0 {name=l4 lab=VSS}
N 220 0 210 0 {}
N 210 0 210 -40 {}
N 210 -40 170 -40 {}
C {lab_pin.sym} 170 -40 0 0 {name=l5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 510 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 1 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 690 90 0 1 0.2 0.2 {}
N 460 0 440 0 {}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=SWAP_N}
N 740 0 760 0 {}
C {lab_pin.sym} 760 0 2 0 {name=l7 lab=SWAP}
N 500 -30 500 -60 {}
N 700 -30 700 -60 {}
N 500 -60 700 -60 {}
N 500 30 500 60 {}
N 700 30 700 60 {}
N 500 60 700 60 {}
N 500 0 510 0 {}
N 510 0 510 -40 {}
N 510 -40 550 -40 {}
C {lab_pin.sym} 550 -40 2 0 {name=l8 lab=VSS}
N 700 0 690 0 {}
N 690 0 690 -40 {}
N 690 -40 650 -40 {}
C {lab_pin.sym} 650 -40 0 0 {name=l9 lab=VDD}
T {V_PTAT to B, V_REF to A while SWAP is high} 960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 1470 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 1 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 1650 90 0 1 0.2 0.2 {}
N 1420 0 1400 0 {}
C {lab_pin.sym} 1400 0 0 0 {name=l10 lab=SWAP}
N 1700 0 1720 0 {}
C {lab_pin.sym} 1720 0 2 0 {name=l11 lab=SWAP_N}
N 1460 -30 1460 -60 {}
N 1660 -30 1660 -60 {}
N 1460 -60 1660 -60 {}
N 1460 30 1460 60 {}
N 1660 30 1660 60 {}
N 1460 60 1660 60 {}
N 1460 0 1470 0 {}
N 1470 0 1470 -40 {}
N 1470 -40 1510 -40 {}
C {lab_pin.sym} 1510 -40 2 0 {name=l12 lab=VSS}
N 1660 0 1650 0 {}
N 1650 0 1650 -40 {}
N 1650 -40 1610 -40 {}
C {lab_pin.sym} 1610 -40 0 0 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 990 72 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 1 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 1170 90 0 1 0.2 0.2 {}
N 940 0 920 0 {}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=SWAP}
N 1220 0 1240 0 {}
C {lab_pin.sym} 1240 0 2 0 {name=l15 lab=SWAP_N}
N 980 -30 980 -60 {}
N 1180 -30 1180 -60 {}
N 980 -60 1180 -60 {}
N 980 30 980 60 {}
N 1180 30 1180 60 {}
N 980 60 1180 60 {}
N 980 0 990 0 {}
N 990 0 990 -40 {}
N 990 -40 1030 -40 {}
C {lab_pin.sym} 1030 -40 2 0 {name=l16 lab=VSS}
N 1180 0 1170 0 {}
N 1170 0 1170 -40 {}
N 1170 -40 1130 -40 {}
C {lab_pin.sym} 1130 -40 0 0 {name=l17 lab=VDD}
N -160 -140 20 -140 {}
N 20 -140 1460 -140 {}
N 20 -60 20 -140 {}
N 1460 -60 1460 -140 {}
N -160 -110 500 -110 {}
N 500 -110 980 -110 {}
N 500 -60 500 -110 {}
N 980 -60 980 -110 {}
N 20 60 20 140 {}
N 20 140 980 140 {}
N 980 140 1700 140 {}
N 1700 140 1760 140 {}
N 980 60 980 140 {}
N 500 60 500 110 {}
N 500 110 1460 110 {}
N 1460 110 1820 110 {}
N 1820 110 1900 110 {}
N 1460 60 1460 110 {}
T {wire loads} 1890 170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1700 200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
N 1700 140 1700 170 {}
N 1700 230 1700 260 {}
C {sg13g2_pr/cap_cpara.sym} 1820 170 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 1820 110 1820 140 {}
N 1820 200 1820 260 {}
