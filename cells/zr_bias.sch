v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -720 -560 0 0 0.4 0.4 {}
C {iopin.sym} -720 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -720 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -720 -150 0 0 {name=p3 lab=PD_N}
C {opin.sym} 1240 -220 0 0 {name=p4 lab=IB_GEN0}
C {opin.sym} 1420 -220 0 0 {name=p5 lab=IB_GEN1}
C {opin.sym} 1600 -220 0 0 {name=p6 lab=IB_GEN2}
C {opin.sym} 1960 -220 0 0 {name=p8 lab=IB_OTA_A}
C {opin.sym} 2140 -220 0 0 {name=p9 lab=IB_OTA_B}
C {opin.sym} 2320 -220 0 0 {name=p10 lab=IB_RST_A}
C {opin.sym} 2500 -220 0 0 {name=p11 lab=IB_RST_B}
N -720 -420 2500 -420 {}
N -720 460 1080 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 1 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit diode, weak inversion} 190 42 0 1 0.2 0.2 {}
N 200 0 200 30 {}
N 200 30 200 460 {}
N 200 -50 260 -50 {}
N 260 -50 260 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M2 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8x unit sets dVGS across R} 710 42 0 0 0.2 0.2 {}
N 700 0 710 0 {}
N 710 0 710 -40 {}
N 710 -40 760 -40 {}
C {lab_pin.sym} 760 -40 2 0 {name=l1 lab=VSS}
N 700 30 700 60 {}
N 240 0 320 0 {}
N 320 0 540 0 {}
N 540 0 660 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -300 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 2u, small gate area for settling} 710 -258 0 0 0.2 0.2 {}
N 700 -300 700 -330 {}
N 700 -330 700 -420 {}
N 700 -270 700 -250 {}
N 700 -250 700 -230 {}
N 700 -230 700 -190 {}
N 700 -250 640 -250 {}
N 640 -250 640 -300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 1 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3, 1:1 loop} 190 -258 0 1 0.2 0.2 {}
N 200 -300 200 -330 {}
N 200 -330 200 -420 {}
N 200 -270 200 -50 {}
N 200 -50 200 -30 {}
N 240 -300 640 -300 {}
N 640 -300 660 -300 {}
C {sg13g2_pr/rppd.sym} 700 90 0 0 {name=R1 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1.4 MOhm total sets 50 nA} 840 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 190 0 0 {name=R2 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series segment} 840 185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 290 0 0 {name=R3 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series segment} 840 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 390 0 0 {name=R4 w=0.5e-6 l=750e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {series segment} 840 385 0 0 0.2 0.2 {}
N 700 120 700 160 {}
N 700 220 700 260 {}
N 700 320 700 360 {}
N 700 420 700 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD_N inverter, long for leakage} -570 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L leaks least in this kit} -570 42 0 0 0.2 0.2 {}
N -720 -150 -620 -150 {}
N -620 -300 -620 -150 {}
N -620 -150 -620 0 {}
N -580 -270 -580 -150 {}
N -580 -150 -580 -30 {}
N -580 -150 -520 -150 {}
C {lab_pin.sym} -520 -150 2 0 {name=l2 lab=PD_B}
N -580 -300 -580 -330 {}
N -580 -330 -580 -420 {}
N -580 0 -580 30 {}
N -580 30 -580 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp, L 0.5u limits leakage} 990 -258 0 0 0.2 0.2 {}
N 940 -300 920 -300 {}
C {lab_pin.sym} 920 -300 0 0 {name=l3 lab=PD_N}
N 980 -300 980 -330 {}
N 980 -330 980 -420 {}
N 980 -270 980 -230 {}
N 980 -230 980 -160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 70 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp, L 0.5u limits leakage} 330 112 0 0 0.2 0.2 {}
N 280 70 260 70 {}
C {lab_pin.sym} 260 70 0 0 {name=l4 lab=PD_B}
N 320 40 320 0 {}
N 320 70 320 100 {}
N 320 100 320 460 {}
T {start-up} -380 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -50 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds start-up off in power-down} -330 42 0 0 0.2 0.2 {}
N -380 -50 -400 -50 {}
C {lab_pin.sym} -400 -50 0 0 {name=l5 lab=PD_B}
N -340 -50 -340 -20 {}
N -340 -20 -340 460 {}
N -340 -80 -120 -80 {}
N -120 -80 280 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 0 0 {name=M10 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 25 nA} -110 -258 0 0 0.2 0.2 {}
N -160 -300 -180 -300 {}
C {lab_pin.sym} -180 -300 0 0 {name=l6 lab=PD_B}
N -120 -300 -120 -330 {}
N -120 -330 -120 -420 {}
N -120 -270 -120 -210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -180 0 0 {name=M11 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second half of weak pull-up} -110 -138 0 0 0.2 0.2 {}
N -160 -180 -180 -180 {}
C {lab_pin.sym} -180 -180 0 0 {name=l7 lab=PD_B}
N -120 -180 -110 -180 {}
N -110 -180 -110 -220 {}
N -110 -220 -60 -220 {}
C {lab_pin.sym} -60 -220 2 0 {name=l8 lab=VDD}
N -120 -150 -120 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -50 0 1 {name=M12 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x unit overpowers pull-up} -130 8 0 1 0.2 0.2 {}
N -120 -50 -120 -20 {}
N -120 -20 -120 460 {}
N -80 -50 200 -50 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injects only while NBIAS is low} 330 -38 0 0 0.2 0.2 {}
N 320 -50 320 0 {}
N 320 -80 330 -80 {}
N 330 -80 330 -120 {}
N 330 -120 380 -120 {}
C {lab_pin.sym} 380 -120 2 0 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -170 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pass blocks leakage in power-down} 330 -262 0 0 0.2 0.2 {}
N 280 -170 260 -170 {}
C {lab_pin.sym} 260 -170 0 0 {name=l10 lab=PD_B}
N 320 -170 330 -170 {}
N 330 -170 330 -210 {}
N 330 -210 380 -210 {}
C {lab_pin.sym} 380 -210 2 0 {name=l11 lab=VDD}
N 320 -140 320 -110 {}
N 320 -200 320 -230 {}
N 320 -230 700 -230 {}
N 700 -230 980 -230 {}
C {sg13g2_pr/cap_cpara.sym} 1080 -100 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {wire to eight output mirrors} 1090 -60 0 0 0.2 0.2 {}
N 1080 -130 1080 -160 {}
N 1080 -70 1080 460 {}
C {sg13g2_pr/cap_cpara.sym} 540 70 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {local wire} 550 110 0 0 0.2 0.2 {}
N 540 40 540 0 {}
N 540 100 540 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 1 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS: NMOS off-leakage is 5 nA at ff_hot} 710 -118 0 0 0.2 0.2 {}
N 740 -160 760 -160 {}
C {lab_pin.sym} 760 -160 2 0 {name=l12 lab=PD_B}
N 700 -160 690 -160 {}
N 690 -160 690 -200 {}
N 690 -200 640 -200 {}
C {lab_pin.sym} 640 -200 0 0 {name=l13 lab=VDD}
N 700 -130 700 -30 {}
T {output mirrors} 1200 -500 0 0 0.3 0.3 {}
N 980 -160 1080 -160 {}
N 1080 -160 1200 -160 {}
N 1200 -160 1380 -160 {}
N 1380 -160 1560 -160 {}
N 1560 -160 1920 -160 {}
N 1920 -160 2100 -160 {}
N 2100 -160 2280 -160 {}
N 2280 -160 2460 -160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=M23 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1250 -258 0 0 0.2 0.2 {}
N 1200 -300 1200 -160 {}
N 1240 -300 1240 -330 {}
N 1240 -330 1240 -420 {}
N 1240 -270 1240 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M24 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1430 -258 0 0 0.2 0.2 {}
N 1380 -300 1380 -160 {}
N 1420 -300 1420 -330 {}
N 1420 -330 1420 -420 {}
N 1420 -270 1420 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -300 0 0 {name=M25 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1610 -258 0 0 0.2 0.2 {}
N 1560 -300 1560 -160 {}
N 1600 -300 1600 -330 {}
N 1600 -330 1600 -420 {}
N 1600 -270 1600 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -300 0 0 {name=M27 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 1970 -258 0 0 0.2 0.2 {}
N 1920 -300 1920 -160 {}
N 1960 -300 1960 -330 {}
N 1960 -330 1960 -420 {}
N 1960 -270 1960 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -300 0 0 {name=M28 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 2150 -258 0 0 0.2 0.2 {}
N 2100 -300 2100 -160 {}
N 2140 -300 2140 -330 {}
N 2140 -330 2140 -420 {}
N 2140 -270 2140 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=M29 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 2330 -258 0 0 0.2 0.2 {}
N 2280 -300 2280 -160 {}
N 2320 -300 2320 -330 {}
N 2320 -330 2320 -420 {}
N 2320 -270 2320 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -300 0 0 {name=M30 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x M3 gives 0.1 uA} 2510 -258 0 0 0.2 0.2 {}
N 2460 -300 2460 -160 {}
N 2500 -300 2500 -330 {}
N 2500 -330 2500 -420 {}
N 2500 -270 2500 -220 {}
