v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential-to-CMOS restorer} -1220 -600 0 0 0.4 0.4 {}
C {iopin.sym} -1220 -480 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1220 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1220 -180 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -960 -50 0 0 {name=p4 lab=IB}
C {ipin.sym} -340 -200 0 0 {name=p5 lab=INP}
C {ipin.sym} 340 -200 2 0 {name=p6 lab=INN}
C {opin.sym} 1740 -160 0 0 {name=p7 lab=OUT}
N -1220 -480 1640 -480 {}
N -1220 260 1640 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 0 0 1 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes IB from zr_bias} -670 42 0 0 0.2 0.2 {}
N -960 -50 -880 -50 {}
N -880 -50 -680 -50 {}
N -680 -50 -600 -50 {}
N -680 -50 -680 -30 {}
N -600 -50 -600 0 {}
N -640 0 -520 0 {}
N -680 0 -680 30 {}
N -680 30 -680 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of IB, 50 nA} -470 42 0 0 0.2 0.2 {}
N -480 0 -480 30 {}
N -480 30 -480 260 {}
N -480 -170 -480 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -360 0 1 {name=M3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail reference} -490 -318 0 1 0.2 0.2 {}
N -480 -360 -480 -390 {}
N -480 -390 -480 -480 {}
N -480 -330 -480 -310 {}
N -480 -310 -480 -290 {}
N -480 -290 -480 -230 {}
N -480 -310 -420 -310 {}
N -420 -310 -420 -360 {}
N -440 -360 -420 -360 {}
N -420 -360 -40 -360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -360 0 0 {name=M4 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives a 0.1 uA tail} 10 -318 0 0 0.2 0.2 {}
N 0 -360 0 -390 {}
N 0 -390 0 -480 {}
N 0 -330 0 -260 {}
N -200 -260 0 -260 {}
N 0 -260 200 -260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small to load the ring lightly} -190 -158 0 0 0.2 0.2 {}
N -340 -200 -240 -200 {}
N -200 -230 -200 -260 {}
N -200 -200 -190 -200 {}
N -190 -200 -190 -240 {}
N -190 -240 -140 -240 {}
C {lab_pin.sym} -140 -240 2 0 {name=l1 lab=VDD}
N -200 -170 -200 -80 {}
N -200 -80 -200 -50 {}
N -200 -50 -200 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 1 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M5} 210 -158 0 0 0.2 0.2 {}
N 340 -200 240 -200 {}
N 200 -230 200 -260 {}
N 200 -200 190 -200 {}
N 190 -200 190 -240 {}
N 190 -240 140 -240 {}
C {lab_pin.sym} 140 -240 0 0 {name=l2 lab=VDD}
N 200 -170 200 -50 {}
N 200 -50 200 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate area for speed} -190 42 0 0 0.2 0.2 {}
N -240 0 -240 -50 {}
N -240 -50 -200 -50 {}
N -200 0 -200 30 {}
N -200 30 -200 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 1 {name=M8 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate area for speed} 210 42 0 0 0.2 0.2 {}
N 240 0 240 -50 {}
N 240 -50 200 -50 {}
N 200 0 200 30 {}
N 200 30 200 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M9 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 keeps this branch cheap} 550 42 0 0 0.2 0.2 {}
N 240 0 500 0 {}
N 540 0 540 30 {}
N 540 30 540 260 {}
N 540 -170 540 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 1 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns pull-up current around} 610 -290 0 0 0.2 0.2 {}
N 540 -360 540 -390 {}
N 540 -390 540 -480 {}
N 540 -330 540 -310 {}
N 540 -310 540 -290 {}
N 540 -290 540 -230 {}
N 540 -310 600 -310 {}
N 600 -310 600 -360 {}
N 580 -360 600 -360 {}
N 600 -360 800 -360 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -360 0 0 {name=M11 l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M10 for output slew} 850 -318 0 0 0.2 0.2 {}
N 840 -360 840 -390 {}
N 840 -390 840 -480 {}
N 840 -330 840 -160 {}
N 840 -160 840 -60 {}
N 840 -60 840 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M12 l=0.3u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x M7, matches pull-up} 850 42 0 0 0.2 0.2 {}
N -200 -80 760 -80 {}
N 760 -80 760 0 {}
N 760 0 800 0 {}
N 840 0 840 30 {}
N 840 30 840 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -360 0 0 {name=M13 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak: limits crowbar current} 1410 -318 0 0 0.2 0.2 {}
N 1400 -360 1400 -390 {}
N 1400 -390 1400 -480 {}
N 1360 -360 1360 -160 {}
N 1360 -160 1360 0 {}
N 840 -160 1360 -160 {}
N 1400 -330 1400 -160 {}
N 1400 -160 1400 -30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=M14 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak: limits crowbar current} 1410 42 0 0 0.2 0.2 {}
N 1400 0 1410 0 {}
N 1410 0 1410 -40 {}
N 1410 -40 1460 -40 {}
C {lab_pin.sym} 1460 -40 2 0 {name=l3 lab=VSS}
N 1400 30 1400 90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 120 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L: least off-leakage} 1410 162 0 0 0.2 0.2 {}
N 1360 120 1340 120 {}
C {lab_pin.sym} 1340 120 0 0 {name=l4 lab=PD_N}
N 1400 120 1400 150 {}
N 1400 150 1400 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -360 0 0 {name=M16 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.3u: short PMOS leaks} 1650 -318 0 0 0.2 0.2 {}
N 1640 -360 1640 -390 {}
N 1640 -390 1640 -480 {}
N 1600 -360 1600 -160 {}
N 1600 -160 1600 0 {}
N 1400 -160 1600 -160 {}
N 1640 -330 1640 -160 {}
N 1640 -160 1640 -30 {}
N 1640 -160 1740 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the clock buffer} 1650 42 0 0 0.2 0.2 {}
N 1640 0 1640 30 {}
N 1640 30 1640 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -360 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD_N inverter} -1070 -318 0 0 0.2 0.2 {}
N -1080 -360 -1080 -390 {}
N -1080 -390 -1080 -480 {}
N -1220 -180 -1120 -180 {}
N -1120 -360 -1120 -180 {}
N -1120 -180 -1120 0 {}
N -1080 -330 -1080 -180 {}
N -1080 -180 -1080 -30 {}
N -1080 -180 -1020 -180 {}
C {lab_pin.sym} -1020 -180 2 0 {name=l5 lab=PD_B}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 0 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L: least off-leakage} -1070 42 0 0 0.2 0.2 {}
N -1080 0 -1080 30 {}
N -1080 30 -1080 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -360 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, tail off} -730 -318 0 0 0.2 0.2 {}
N -780 -360 -800 -360 {}
C {lab_pin.sym} -800 -360 0 0 {name=l6 lab=PD_N}
N -740 -360 -740 -390 {}
N -740 -390 -740 -480 {}
N -740 -330 -740 -290 {}
N -740 -290 -480 -290 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -360 0 0 {name=M21 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, pull-up off} 370 -318 0 0 0.2 0.2 {}
N 320 -360 300 -360 {}
C {lab_pin.sym} 300 -360 0 0 {name=l7 lab=PD_N}
N 360 -360 360 -390 {}
N 360 -390 360 -480 {}
N 360 -330 360 -290 {}
N 360 -290 540 -290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 0 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp} -870 42 0 0 0.2 0.2 {}
N -920 0 -940 0 {}
C {lab_pin.sym} -940 0 0 0 {name=l8 lab=PD_B}
N -880 -30 -880 -50 {}
N -880 0 -880 30 {}
N -880 30 -880 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds OUT low} 1190 42 0 0 0.2 0.2 {}
N 1140 0 1120 0 {}
C {lab_pin.sym} 1120 0 0 0 {name=l9 lab=PD_B}
N 1180 -30 1180 -60 {}
N 840 -60 1000 -60 {}
N 1000 -60 1180 -60 {}
N 1180 0 1180 30 {}
N 1180 30 1180 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS switch: NMOS off-leakage is high} -470 -158 0 0 0.2 0.2 {}
N -520 -200 -540 -200 {}
C {lab_pin.sym} -540 -200 0 0 {name=l10 lab=PD_B}
N -480 -200 -470 -200 {}
N -470 -200 -470 -240 {}
N -470 -240 -420 -240 {}
C {lab_pin.sym} -420 -240 2 0 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M25 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS switch: NMOS off-leakage is high} 550 -158 0 0 0.2 0.2 {}
N 500 -200 480 -200 {}
C {lab_pin.sym} 480 -200 0 0 {name=l12 lab=PD_B}
N 540 -200 550 -200 {}
N 550 -200 550 -240 {}
N 550 -240 600 -240 {}
C {lab_pin.sym} 600 -240 2 0 {name=l13 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {local wire} 1010 42 0 0 0.2 0.2 {}
N 1000 -30 1000 -60 {}
N 1000 30 1000 260 {}
