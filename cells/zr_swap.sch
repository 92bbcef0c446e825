v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel swap switches} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=SWAP}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=VPTAT}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=VREF}
C {opin.sym} -300 -100 0 0 {name=p6 lab=VA}
C {opin.sym} -300 -80 0 0 {name=p7 lab=VB}
T {select inverter} -120 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum size, static load only} -60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -120 0 0 0 {name=l2 lab=SWAP}
C {lab_pin.sym} -80 30 0 0 {name=l3 lab=SWAP_N}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 120 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, static load only} -60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=SWAP_N}
C {lab_pin.sym} -120 120 0 0 {name=l6 lab=SWAP}
C {lab_pin.sym} -80 150 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 120 0 0 {name=l8 lab=VSS}
T {V_PTAT to A, V_REF to B while SWAP is low} 200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {carries the switch at 0.2 to 0.35 V} 240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=VPTAT}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=SWAP_N}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=VA}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balances injection of MN1} 240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=VPTAT}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=SWAP}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=VA}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=SWAP_N}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=VB}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 540 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 90 0 0 {name=l21 lab=VREF}
C {lab_pin.sym} 480 120 0 0 {name=l22 lab=SWAP}
C {lab_pin.sym} 520 150 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 520 120 0 0 {name=l24 lab=VDD}
T {V_PTAT to B, V_REF to A while SWAP is high} 200 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 320 0 0 {name=l25 lab=VPTAT}
C {lab_pin.sym} 180 350 0 0 {name=l26 lab=SWAP}
C {lab_pin.sym} 220 380 0 0 {name=l27 lab=VB}
C {lab_pin.sym} 220 350 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 440 0 0 {name=l29 lab=VPTAT}
C {lab_pin.sym} 180 470 0 0 {name=l30 lab=SWAP_N}
C {lab_pin.sym} 220 500 0 0 {name=l31 lab=VB}
C {lab_pin.sym} 220 470 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 540 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 320 0 0 {name=l33 lab=VREF}
C {lab_pin.sym} 480 350 0 0 {name=l34 lab=SWAP}
C {lab_pin.sym} 520 380 0 0 {name=l35 lab=VA}
C {lab_pin.sym} 520 350 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 470 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 540 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 440 0 0 {name=l37 lab=VREF}
C {lab_pin.sym} 480 470 0 0 {name=l38 lab=SWAP_N}
C {lab_pin.sym} 520 500 0 0 {name=l39 lab=VA}
C {lab_pin.sym} 520 470 0 0 {name=l40 lab=VDD}
T {wire loads} 800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l41 lab=VA}
C {lab_pin.sym} 800 30 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 900 30 0 0 {name=l44 lab=VSS}
