v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-controlled ring VCO} -2120 -700 0 0 0.6 0.6 {}
C {iopin.sym} -2120 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -2120 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -2120 -380 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -1300 -410 0 0 {name=p4 lab=IIN}
C {opin.sym} 4440 -100 0 0 {name=p5 lab=OUTP}
C {opin.sym} 4440 -120 0 0 {name=p6 lab=OUTN}
N -2120 -560 3760 -560 {}
N -2120 160 4260 160 {}
T {input mirror} -1220 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -480 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input diode, 16 um2 for matching} -970 -440 0 0 0.2 0.2 {}
N -980 -480 -980 -510 {}
N -980 -510 -980 -560 {}
N -1020 -480 -1020 -410 {}
N -980 -450 -980 -410 {}
N -1300 -410 -1180 -410 {}
N -1180 -410 -1020 -410 {}
N -1020 -410 -980 -410 {}
N -980 -410 -800 -410 {}
N -800 -410 280 -410 {}
N 280 -410 1640 -410 {}
N 1640 -410 2680 -410 {}
N 2680 -410 3720 -410 {}
T {stage 1} 0 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=M2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 330 -440 0 0 0.2 0.2 {}
N 320 -480 320 -510 {}
N 320 -510 320 -560 {}
N 280 -480 280 -410 {}
N 320 -450 320 -270 {}
N -200 -270 20 -270 {}
N 20 -270 320 -270 {}
N 320 -270 620 -270 {}
N 620 -270 880 -270 {}
C {lab_wire.sym} 520 -270 0 0 {name=l1 lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 30 -150 0 0 0.2 0.2 {}
N -20 -190 -40 -190 {}
C {lab_pin.sym} -40 -190 0 0 {name=l2 lab=OUTN}
N 20 -220 20 -270 {}
N 20 -190 30 -190 {}
N 30 -190 30 -230 {}
N 30 -230 80 -230 {}
C {lab_pin.sym} 80 -230 2 0 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -190 0 1 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 610 -150 0 1 0.2 0.2 {}
N 660 -190 680 -190 {}
N 680 -190 680 -240 {}
C {lab_pin.sym} 680 -240 2 0 {name=l4 lab=OUTP}
N 620 -220 620 -270 {}
N 620 -190 610 -190 {}
N 610 -190 610 -230 {}
N 610 -230 560 -230 {}
C {lab_pin.sym} 560 -230 0 0 {name=l5 lab=VDD}
N 20 -160 20 -120 {}
N 20 -120 20 -80 {}
N 20 -80 20 -20 {}
N 20 -20 20 10 {}
N 620 -160 620 -100 {}
N 620 -100 620 -60 {}
N 620 -60 620 -20 {}
N 620 -20 620 10 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M5 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 30 80 0 0 0.2 0.2 {}
N -20 40 -20 -20 {}
N 20 40 20 70 {}
N 20 70 20 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 1 {name=M6 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 630 80 0 0 0.2 0.2 {}
N 660 40 660 -20 {}
N 620 40 620 70 {}
N 620 70 620 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 1 {name=M7 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 230 80 0 0 0.2 0.2 {}
N 220 10 220 -20 {}
N 260 40 260 -60 {}
N 260 -60 620 -60 {}
N 220 40 220 70 {}
N 220 70 220 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M8 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 430 80 0 0 0.2 0.2 {}
N 420 10 420 -20 {}
N 380 40 380 -80 {}
N 380 -80 20 -80 {}
N 420 40 420 70 {}
N 420 70 420 160 {}
N -240 -20 -120 -20 {}
N -120 -20 -20 -20 {}
N -20 -20 20 -20 {}
N 20 -20 220 -20 {}
N 420 -20 620 -20 {}
N 620 -20 660 -20 {}
N 660 -20 820 -20 {}
N 820 -20 1020 -20 {}
N 20 -120 1260 -120 {}
N 1260 -120 1260 -350 {}
N 1260 -350 2080 -350 {}
N 2080 -350 2080 -190 {}
N 2080 -190 2020 -190 {}
N 620 -100 880 -100 {}
N 880 -100 1300 -100 {}
N 1300 -100 1300 -190 {}
N 1300 -190 1340 -190 {}
T {stage 2} 1360 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -480 0 0 {name=M9 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 1690 -440 0 0 0.2 0.2 {}
N 1680 -480 1680 -510 {}
N 1680 -510 1680 -560 {}
N 1640 -480 1640 -410 {}
N 1680 -450 1680 -270 {}
N 1380 -270 1680 -270 {}
N 1680 -270 1980 -270 {}
C {lab_wire.sym} 1880 -270 0 0 {name=l6 lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -190 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 1390 -150 0 0 0.2 0.2 {}
N 1380 -220 1380 -270 {}
N 1380 -190 1390 -190 {}
N 1390 -190 1390 -230 {}
N 1390 -230 1440 -230 {}
C {lab_pin.sym} 1440 -230 2 0 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -190 0 1 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 1970 -150 0 1 0.2 0.2 {}
N 1980 -220 1980 -270 {}
N 1980 -190 1970 -190 {}
N 1970 -190 1970 -230 {}
N 1970 -230 1920 -230 {}
C {lab_pin.sym} 1920 -230 0 0 {name=l8 lab=VDD}
N 1380 -160 1380 -120 {}
N 1380 -120 1380 -80 {}
N 1380 -80 1380 -20 {}
N 1380 -20 1380 10 {}
N 1980 -160 1980 -100 {}
N 1980 -100 1980 -60 {}
N 1980 -60 1980 -20 {}
N 1980 -20 1980 10 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 40 0 0 {name=M12 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 1390 80 0 0 0.2 0.2 {}
N 1340 40 1340 -20 {}
N 1380 40 1380 70 {}
N 1380 70 1380 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 40 0 1 {name=M13 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 1990 80 0 0 0.2 0.2 {}
N 2020 40 2020 -20 {}
N 1980 40 1980 70 {}
N 1980 70 1980 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 40 0 1 {name=M14 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 1590 80 0 0 0.2 0.2 {}
N 1580 10 1580 -20 {}
N 1620 40 1620 -60 {}
N 1620 -60 1980 -60 {}
N 1580 40 1580 70 {}
N 1580 70 1580 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 40 0 0 {name=M15 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 1790 80 0 0 0.2 0.2 {}
N 1780 10 1780 -20 {}
N 1740 40 1740 -80 {}
N 1740 -80 1380 -80 {}
N 1780 40 1780 70 {}
N 1780 70 1780 160 {}
N 1240 -20 1340 -20 {}
N 1340 -20 1380 -20 {}
N 1380 -20 1580 -20 {}
N 1780 -20 1980 -20 {}
N 1980 -20 2020 -20 {}
N 2020 -20 2180 -20 {}
N 1380 -120 2300 -120 {}
N 2300 -120 2300 -350 {}
N 2300 -350 3120 -350 {}
N 3120 -350 3120 -190 {}
N 3120 -190 3060 -190 {}
N 1980 -100 2340 -100 {}
N 2340 -100 2340 -190 {}
N 2340 -190 2380 -190 {}
T {stage 3} 2400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=M16 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 2730 -440 0 0 0.2 0.2 {}
N 2720 -480 2720 -510 {}
N 2720 -510 2720 -560 {}
N 2680 -480 2680 -410 {}
N 2720 -450 2720 -270 {}
N 2420 -270 2720 -270 {}
N 2720 -270 3020 -270 {}
C {lab_wire.sym} 2920 -270 0 0 {name=l9 lab=T3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -190 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 2430 -150 0 0 0.2 0.2 {}
N 2420 -220 2420 -270 {}
N 2420 -190 2430 -190 {}
N 2430 -190 2430 -230 {}
N 2430 -230 2480 -230 {}
C {lab_pin.sym} 2480 -230 2 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -190 0 1 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 3010 -150 0 1 0.2 0.2 {}
N 3020 -220 3020 -270 {}
N 3020 -190 3010 -190 {}
N 3010 -190 3010 -230 {}
N 3010 -230 2960 -230 {}
C {lab_pin.sym} 2960 -230 0 0 {name=l11 lab=VDD}
N 2420 -160 2420 -120 {}
N 2420 -120 2420 -80 {}
N 2420 -80 2420 -20 {}
N 2420 -20 2420 10 {}
N 3020 -160 3020 -100 {}
N 3020 -100 3020 -60 {}
N 3020 -60 3020 -20 {}
N 3020 -20 3020 10 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=M19 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 2430 80 0 0 0.2 0.2 {}
N 2380 40 2380 -20 {}
N 2420 40 2420 70 {}
N 2420 70 2420 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 40 0 1 {name=M20 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 3030 80 0 0 0.2 0.2 {}
N 3060 40 3060 -20 {}
N 3020 40 3020 70 {}
N 3020 70 3020 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 40 0 1 {name=M21 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 2630 80 0 0 0.2 0.2 {}
N 2620 10 2620 -20 {}
N 2660 40 2660 -60 {}
N 2660 -60 3020 -60 {}
N 2620 40 2620 70 {}
N 2620 70 2620 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 40 0 0 {name=M22 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 2830 80 0 0 0.2 0.2 {}
N 2820 10 2820 -20 {}
N 2780 40 2780 -80 {}
N 2780 -80 2420 -80 {}
N 2820 40 2820 70 {}
N 2820 70 2820 160 {}
N 2280 -20 2380 -20 {}
N 2380 -20 2420 -20 {}
N 2420 -20 2620 -20 {}
N 2820 -20 3020 -20 {}
N 3020 -20 3060 -20 {}
N 3060 -20 3220 -20 {}
N 2420 -120 3340 -120 {}
N 3340 -120 3340 -350 {}
N 3340 -350 4160 -350 {}
N 4160 -350 4160 -190 {}
N 4160 -190 4100 -190 {}
N 3020 -100 3380 -100 {}
N 3380 -100 3380 -190 {}
N 3380 -190 3420 -190 {}
T {stage 4, crossed back to stage 1} 3440 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -480 0 0 {name=M23 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 1:1} 3770 -440 0 0 0.2 0.2 {}
N 3760 -480 3760 -510 {}
N 3760 -510 3760 -560 {}
N 3720 -480 3720 -410 {}
N 3760 -450 3760 -270 {}
N 3460 -270 3760 -270 {}
N 3760 -270 4060 -270 {}
C {lab_wire.sym} 3960 -270 0 0 {name=l12 lab=T4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -190 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 3470 -150 0 0 0.2 0.2 {}
N 3460 -220 3460 -270 {}
N 3460 -190 3470 -190 {}
N 3470 -190 3470 -230 {}
N 3470 -230 3520 -230 {}
C {lab_pin.sym} 3520 -230 2 0 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -190 0 1 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short pair in weak inversion} 4050 -150 0 1 0.2 0.2 {}
N 4060 -220 4060 -270 {}
N 4060 -190 4050 -190 {}
N 4050 -190 4050 -230 {}
N 4050 -230 4000 -230 {}
C {lab_pin.sym} 4000 -230 0 0 {name=l14 lab=VDD}
N 3460 -160 3460 -120 {}
N 3460 -120 3460 -80 {}
N 3460 -80 3460 -20 {}
N 3460 -20 3460 10 {}
N 4060 -160 4060 -100 {}
N 4060 -100 4060 -60 {}
N 4060 -60 4060 -20 {}
N 4060 -20 4060 10 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 40 0 0 {name=M26 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 3470 80 0 0 0.2 0.2 {}
N 3420 40 3420 -20 {}
N 3460 40 3460 70 {}
N 3460 70 3460 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 40 0 1 {name=M27 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: 4.5 um2 sets VT matching} 4070 80 0 0 0.2 0.2 {}
N 4100 40 4100 -20 {}
N 4060 40 4060 70 {}
N 4060 70 4060 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 40 0 1 {name=M28 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 3670 80 0 0 0.2 0.2 {}
N 3660 10 3660 -20 {}
N 3700 40 3700 -60 {}
N 3700 -60 4060 -60 {}
N 3660 40 3660 70 {}
N 3660 70 3660 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 40 0 0 {name=M29 l=1.5u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.57 of the diode: ring gain} 3870 80 0 0 0.2 0.2 {}
N 3860 10 3860 -20 {}
N 3820 40 3820 -80 {}
N 3820 -80 3460 -80 {}
N 3860 40 3860 70 {}
N 3860 70 3860 160 {}
N 3320 -20 3420 -20 {}
N 3420 -20 3460 -20 {}
N 3460 -20 3660 -20 {}
N 3860 -20 4060 -20 {}
N 4060 -20 4100 -20 {}
N 4100 -20 4260 -20 {}
N 3460 -120 4440 -120 {}
N 4060 -100 4440 -100 {}
C {sg13g2_pr/cap_cpara.sym} 820 40 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 830 80 0 0 0.2 0.2 {}
N 820 10 820 -20 {}
N 820 70 820 160 {}
C {sg13g2_pr/cap_cpara.sym} -120 40 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} -110 80 0 0 0.2 0.2 {}
N -120 10 -120 -20 {}
N -120 70 -120 160 {}
C {sg13g2_pr/cap_cpara.sym} 2180 40 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2190 80 0 0 0.2 0.2 {}
N 2180 10 2180 -20 {}
N 2180 70 2180 160 {}
C {sg13g2_pr/cap_cpara.sym} 1240 40 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1250 80 0 0 0.2 0.2 {}
N 1240 10 1240 -20 {}
N 1240 70 1240 160 {}
C {sg13g2_pr/cap_cpara.sym} 3220 40 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 3230 80 0 0 0.2 0.2 {}
N 3220 10 3220 -20 {}
N 3220 70 3220 160 {}
C {sg13g2_pr/cap_cpara.sym} 2280 40 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 2290 80 0 0 0.2 0.2 {}
N 2280 10 2280 -20 {}
N 2280 70 2280 160 {}
C {sg13g2_pr/cap_cpara.sym} 4260 40 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 4270 80 0 0 0.2 0.2 {}
N 4260 10 4260 -20 {}
N 4260 70 4260 160 {}
C {sg13g2_pr/cap_cpara.sym} 3320 40 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 3330 80 0 0 0.2 0.2 {}
N 3320 10 3320 -20 {}
N 3320 70 3320 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -480 0 0 {name=M30 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: mirror line high} -1170 -440 0 0 0.2 0.2 {}
N -1220 -480 -1240 -480 {}
C {lab_pin.sym} -1240 -480 0 0 {name=l15 lab=PD_N}
N -1180 -480 -1180 -510 {}
N -1180 -510 -1180 -560 {}
N -1180 -450 -1180 -410 {}
T {hold timer} -2000 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -480 0 0 {name=M31 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: precharges HOLD} -1970 -440 0 0 0.2 0.2 {}
N -1980 -480 -1980 -510 {}
N -1980 -510 -1980 -560 {}
N -1980 -450 -1980 -300 {}
N -1980 -300 -1980 -130 {}
N -2120 -380 -2020 -380 {}
N -2020 -480 -2020 -380 {}
N -2020 -380 -2020 -100 {}
N -2020 -100 -2020 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -100 0 0 {name=M32 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak stack: sets the 1 us hold} -1970 -60 0 0 0.2 0.2 {}
N -1980 -70 -1980 10 {}
N -1980 -100 -1970 -100 {}
N -1970 -100 -1970 -140 {}
N -1970 -140 -1920 -140 {}
C {lab_pin.sym} -1920 -140 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 40 0 0 {name=M33 l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak stack: sets the 1 us hold} -1970 80 0 0 0.2 0.2 {}
N -1980 40 -1980 70 {}
N -1980 70 -1980 160 {}
C {sg13g2_pr/cap_cmim.sym} -1720 40 0 0 {name=C9 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {hold timing cap} -1710 80 0 0 0.2 0.2 {}
N -1980 -300 -1720 -300 {}
N -1720 -300 -1520 -300 {}
N -1720 -300 -1720 10 {}
N -1720 70 -1720 160 {}
C {lab_wire.sym} -1580 -300 0 0 {name=l17 lab=HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -480 0 0 {name=M34 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: low PD leakage} -1470 -440 0 0 0.2 0.2 {}
N -1480 -480 -1480 -510 {}
N -1480 -510 -1480 -560 {}
N -1520 -480 -1520 -300 {}
N -1520 -300 -1520 40 {}
N -1480 -450 -1480 -300 {}
N -1480 -300 -1480 10 {}
N -1480 -300 -1400 -300 {}
C {lab_pin.sym} -1400 -300 2 0 {name=l18 lab=RUN}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 40 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate: on in PD} -1470 80 0 0 0.2 0.2 {}
N -1480 40 -1480 70 {}
N -1480 70 -1480 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -320 0 0 {name=M36 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: limits the sink current} -790 -280 0 0 0.2 0.2 {}
N -840 -320 -860 -320 {}
C {lab_pin.sym} -860 -320 0 0 {name=l19 lab=PD_N}
N -800 -350 -800 -410 {}
N -800 -290 -800 10 {}
N -800 -320 -790 -320 {}
N -790 -320 -790 -360 {}
N -790 -360 -740 -360 {}
C {lab_pin.sym} -740 -360 2 0 {name=l20 lab=VSS}
C {lab_wire.sym} -800 -160 3 0 {name=l21 lab=SINK}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 40 0 0 {name=M37 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small gate: on in PD} -790 80 0 0 0.2 0.2 {}
N -840 40 -860 40 {}
C {lab_pin.sym} -860 40 0 0 {name=l22 lab=HOLD}
N -800 40 -800 70 {}
N -800 70 -800 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 40 0 0 {name=M38 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds N1 low until release} -250 80 0 1 0.2 0.2 {}
N -280 40 -300 40 {}
C {lab_pin.sym} -300 40 0 0 {name=l23 lab=HOLD}
N -240 10 -240 -20 {}
N -240 40 -240 70 {}
N -240 70 -240 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -190 0 1 {name=M39 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steers tail 1 into P1 until release} 870 -150 0 1 0.2 0.2 {}
N 920 -190 940 -190 {}
C {lab_pin.sym} 940 -190 2 0 {name=l24 lab=RUN}
N 880 -220 880 -270 {}
N 880 -160 880 -100 {}
N 880 -190 870 -190 {}
N 870 -190 870 -230 {}
N 870 -230 820 -230 {}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=M40 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy: balances the hold switch} 1030 80 0 0 0.2 0.2 {}
N 980 40 980 160 {}
N 1020 10 1020 -20 {}
N 1020 40 1020 70 {}
N 1020 70 1020 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -190 0 0 {name=M41 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: balances the steering switch} -210 -150 0 1 0.2 0.2 {}
N -240 -190 -260 -190 {}
C {lab_pin.sym} -260 -190 0 0 {name=l26 lab=VDD}
N -200 -220 -200 -270 {}
N -200 -160 -200 -80 {}
N -200 -80 20 -80 {}
N -200 -190 -190 -190 {}
N -190 -190 -190 -230 {}
N -190 -230 -140 -230 {}
C {lab_pin.sym} -140 -230 2 0 {name=l27 lab=VDD}
