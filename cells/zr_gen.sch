v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT and reference generator} -1520 -640 0 0 0.6 0.6 {}
C {iopin.sym} -1520 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1520 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1520 -160 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -1280 0 0 0 {name=p4 lab=IB0}
C {ipin.sym} -820 0 0 0 {name=p5 lab=IB1}
C {ipin.sym} -180 -190 2 0 {name=p6 lab=IB2}
C {opin.sym} 2280 -140 0 0 {name=p8 lab=VPTAT}
C {opin.sym} 4460 260 0 0 {name=p9 lab=VREF}
N -1520 -500 2500 -500 {}
N -1520 460 4360 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -400 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter, long L: low leakage} -1370 -358 0 0 0.2 0.2 {}
N -1380 -400 -1380 -430 {}
N -1380 -430 -1380 -500 {}
N -1520 -160 -1420 -160 {}
N -1420 -400 -1420 -160 {}
N -1420 -160 -1420 50 {}
N -1380 -370 -1380 -160 {}
N -1380 -160 -1380 20 {}
N -1380 -160 -1320 -160 {}
C {lab_pin.sym} -1320 -160 2 0 {name=l1 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 50 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter, long L: low leakage} -1370 92 0 0 0.2 0.2 {}
N -1380 50 -1380 80 {}
N -1380 80 -1380 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -400 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parks PB at VDD in power-down} -690 -358 0 1 0.2 0.2 {}
N -720 -400 -740 -400 {}
C {lab_pin.sym} -740 -400 0 0 {name=l2 lab=PD_N}
N -680 -400 -680 -430 {}
N -680 -430 -680 -500 {}
N -680 -370 -680 -350 {}
N -680 -350 -500 -350 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VPTAT in power-down} 1730 92 0 0 0.2 0.2 {}
N 1680 50 1660 50 {}
C {lab_pin.sym} 1660 50 0 0 {name=l3 lab=PD}
N 1720 20 1720 -100 {}
N 1720 50 1720 80 {}
N 1720 80 1720 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 340 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VREF in power-down} 3990 382 0 0 0.2 0.2 {}
N 3940 340 3920 340 {}
C {lab_pin.sym} 3920 340 0 0 {name=l4 lab=PD}
N 3980 310 3980 260 {}
N 3980 340 3980 370 {}
N 3980 370 3980 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps P1 in power-down} 730 92 0 0 0.2 0.2 {}
N 680 50 660 50 {}
C {lab_pin.sym} 660 50 0 0 {name=l5 lab=PD}
N 720 20 720 -100 {}
N 720 50 720 80 {}
N 720 80 720 460 {}
T {bias inputs} -1300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 50 0 0 {name=M7 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB0 diode, sized with M31} -1150 92 0 0 0.2 0.2 {}
N -1280 0 -1200 0 {}
N -1200 0 -1160 0 {}
N -1200 50 -1200 0 {}
N -1160 0 -1160 20 {}
N -1160 50 -1160 80 {}
N -1160 80 -1160 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 50 0 1 {name=M8 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB1 diode} -710 92 0 0 0.2 0.2 {}
N -820 0 -720 0 {}
N -720 0 -660 0 {}
N -720 0 -720 20 {}
N -660 0 -660 50 {}
N -720 50 -720 80 {}
N -720 80 -720 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -100 0 0 {name=M9 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked diodes give cascode bias} -290 -58 0 0 0.2 0.2 {}
N -300 -130 -300 -160 {}
N -300 -160 -300 -190 {}
N -300 -190 -180 -190 {}
N -360 -100 -360 -160 {}
N -360 -160 -300 -160 {}
N -300 -100 -290 -100 {}
N -290 -100 -290 -140 {}
N -290 -140 -240 -140 {}
C {lab_pin.sym} -240 -140 2 0 {name=l6 lab=VSS}
N -300 -70 -300 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 50 0 0 {name=M10 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked diodes give cascode bias} -290 92 0 0 0.2 0.2 {}
N -340 50 -340 0 {}
N -340 0 -300 0 {}
N -300 50 -300 80 {}
N -300 80 -300 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -100 0 1 {name=M12 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: PB current flat over VDD} -510 -58 0 1 0.2 0.2 {}
N -460 -100 -360 -100 {}
N -360 -100 -340 -100 {}
N -500 -100 -510 -100 {}
N -510 -100 -510 -140 {}
N -510 -140 -560 -140 {}
C {lab_pin.sym} -560 -140 0 0 {name=l7 lab=VSS}
N -500 -70 -500 20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 50 0 0 {name=M13 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies IB1 to PMOS side} -490 92 0 0 0.2 0.2 {}
N -680 50 -660 50 {}
N -660 50 -540 50 {}
N -500 50 -500 80 {}
N -500 80 -500 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -400 0 1 {name=M14 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit 1u/2u, small gate load} -430 -395 0 0 0.2 0.2 {}
N -500 -400 -500 -430 {}
N -500 -430 -500 -500 {}
N -500 -370 -500 -350 {}
N -500 -350 -500 -320 {}
N -500 -320 -500 -130 {}
N -500 -350 -440 -350 {}
N -440 -350 -440 -400 {}
N -460 -400 -440 -400 {}
N -500 -320 40 -320 {}
N 40 -320 310 -320 {}
N 310 -320 1310 -320 {}
N 1310 -320 2460 -320 {}
C {lab_wire.sym} -100 -320 0 0 {name=l8 lab=PB}
T {first delta VGS cell} 160 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -400 0 0 {name=M15 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 3x PB} 360 -358 0 0 0.2 0.2 {}
N 350 -400 350 -430 {}
N 350 -430 350 -500 {}
N 310 -400 310 -320 {}
N 350 -370 350 -260 {}
N 200 -260 350 -260 {}
N 350 -260 500 -260 {}
C {lab_wire.sym} 460 -260 0 0 {name=l9 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=M16 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dense side of pair, own well} 210 -158 0 0 0.2 0.2 {}
N 160 -200 120 -200 {}
N 120 -200 120 460 {}
N 200 -200 200 -230 {}
N 200 -230 200 -260 {}
N 200 -170 200 0 {}
N 200 0 200 20 {}
C {lab_wire.sym} 200 -60 3 0 {name=l10 lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 1 {name=M17 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6x W of M16 for delta VGS} 490 -130 0 1 0.2 0.2 {}
N 500 -200 500 -230 {}
N 500 -230 500 -260 {}
N 500 -170 500 -150 {}
N 500 -150 500 -100 {}
N 500 -100 500 20 {}
N 500 -150 560 -150 {}
N 560 -150 560 -200 {}
N 540 -200 560 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 50 0 1 {name=M18 l=8u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M19} 210 92 0 0 0.2 0.2 {}
N 200 0 260 0 {}
N 260 0 260 50 {}
N 240 50 260 50 {}
N 260 50 460 50 {}
N 200 50 200 80 {}
N 200 80 200 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 50 0 0 {name=M19 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M18} 510 92 0 0 0.2 0.2 {}
N 500 50 500 80 {}
N 500 80 500 460 {}
N 500 -100 720 -100 {}
N 720 -100 900 -100 {}
N 900 -100 1140 -100 {}
N 1140 -100 1140 -200 {}
N 1140 -200 1160 -200 {}
C {lab_wire.sym} 640 -100 0 0 {name=l11 lab=P1}
T {second delta VGS cell} 1160 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1330 -400 0 0 {name=M20 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 3x PB} 1360 -358 0 0 0.2 0.2 {}
N 1350 -400 1350 -430 {}
N 1350 -430 1350 -500 {}
N 1310 -400 1310 -320 {}
N 1350 -370 1350 -260 {}
N 1200 -260 1350 -260 {}
N 1350 -260 1500 -260 {}
C {lab_wire.sym} 1460 -260 0 0 {name=l12 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -200 0 0 {name=M21 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dense side of pair, own well} 1210 -158 0 0 0.2 0.2 {}
N 1200 -200 1200 -230 {}
N 1200 -230 1200 -260 {}
N 1200 -170 1200 0 {}
N 1200 0 1200 20 {}
C {lab_wire.sym} 1200 -60 3 0 {name=l13 lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 1 {name=M22 l=2u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6x W of M21 for delta VGS} 1490 -130 0 1 0.2 0.2 {}
N 1500 -200 1500 -230 {}
N 1500 -230 1500 -260 {}
N 1500 -170 1500 -150 {}
N 1500 -150 1500 -100 {}
N 1500 -100 1500 20 {}
N 1500 -150 1560 -150 {}
N 1560 -150 1560 -200 {}
N 1540 -200 1560 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 50 0 1 {name=M23 l=8u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M24} 1210 92 0 0 0.2 0.2 {}
N 1200 0 1260 0 {}
N 1260 0 1260 50 {}
N 1240 50 1260 50 {}
N 1260 50 1460 50 {}
N 1200 50 1200 80 {}
N 1200 80 1200 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 50 0 0 {name=M24 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3:1 current ratio with M23} 1510 92 0 0 0.2 0.2 {}
N 1500 50 1500 80 {}
N 1500 80 1500 460 {}
N 1500 -100 1720 -100 {}
N 1720 -100 1920 -100 {}
N 1920 -100 2100 -100 {}
N 2100 -100 2240 -100 {}
N 2240 -100 2440 -100 {}
N 2440 -100 2440 -200 {}
N 2440 -200 2460 -200 {}
N 2240 -100 2240 -140 {}
N 2240 -140 2280 -140 {}
T {reference core} 2460 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -400 0 0 {name=M25 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds divider, M26 and M28} 2510 -358 0 0 0.2 0.2 {}
N 2500 -400 2500 -430 {}
N 2500 -430 2500 -500 {}
N 2460 -400 2460 -320 {}
N 2500 -370 2500 -300 {}
N 2500 -300 2500 -230 {}
N 2500 -300 3140 -300 {}
N 3140 -300 3820 -300 {}
C {lab_wire.sym} 2760 -300 0 0 {name=l14 lab=VC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -200 0 0 {name=M26 l=2.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W/L sets zero slope of VC, own well} 2510 -158 0 0 0.2 0.2 {}
N 2500 -200 2500 -230 {}
N 2500 -170 2500 -50 {}
N 2500 -50 2500 20 {}
N 2500 -50 2680 -50 {}
N 2680 -50 2980 -50 {}
N 2980 -50 3060 -50 {}
N 3060 -50 3060 50 {}
N 3060 50 3100 50 {}
C {lab_wire.sym} 2620 -50 0 0 {name=l15 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 50 0 0 {name=M27 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fixes M26 current at IB0} 2510 92 0 0 0.2 0.2 {}
N 2460 50 2440 50 {}
C {lab_pin.sym} 2440 50 0 0 {name=l16 lab=IB0}
N 2500 50 2500 80 {}
N 2500 80 2500 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 50 0 0 {name=M28 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt, takes the spare current} 3150 92 0 0 0.2 0.2 {}
N 3140 20 3140 -300 {}
N 3140 50 3140 80 {}
N 3140 80 3140 460 {}
C {sg13g2_pr/rppd.sym} 3820 -240 0 0 {name=R1 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3820 -150 0 0 {name=R2 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3820 -60 0 0 {name=R3 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3820 30 0 0 {name=R4 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3820 120 0 0 {name=R5 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3640 120 2 1 {name=R6 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3640 30 2 1 {name=R7 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3640 -60 2 1 {name=R8 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3640 -150 2 1 {name=R9 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3460 -150 0 0 {name=R10 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3460 -60 0 0 {name=R11 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3460 30 0 0 {name=R12 w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {twelve matched 203k units, VREF = 7/12 of VC} 3440 -350 0 0 0.2 0.2 {}
N 3820 -300 3820 -270 {}
N 3820 -210 3820 -180 {}
N 3820 -120 3820 -90 {}
N 3820 -30 3820 0 {}
N 3820 60 3820 90 {}
N 3820 150 3820 180 {}
N 3820 180 3640 180 {}
N 3640 180 3640 150 {}
N 3640 90 3640 60 {}
N 3640 0 3640 -30 {}
N 3640 -90 3640 -120 {}
N 3640 -180 3640 -210 {}
N 3640 -210 3460 -210 {}
N 3460 -210 3460 -180 {}
N 3460 -120 3460 -90 {}
N 3460 -30 3460 0 {}
N 3460 60 3460 460 {}
N 3820 180 3820 260 {}
N 3820 260 3980 260 {}
N 3980 260 4200 260 {}
N 4200 260 4360 260 {}
N 4360 260 4460 260 {}
C {sg13g2_pr/cap_cmim.sym} 1920 50 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
T {VPTAT filter, 0.22 pF} 1930 92 0 0 0.2 0.2 {}
N 1920 20 1920 -100 {}
N 1920 80 1920 460 {}
C {sg13g2_pr/cap_cmim.sym} 4200 330 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 spiceprefix=X m=1}
T {VREF filter, 0.22 pF} 4210 372 0 0 0.2 0.2 {}
N 4200 300 4200 260 {}
N 4200 360 4200 460 {}
C {sg13g2_pr/cap_cmim.sym} 2680 50 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X m=1}
T {X pole dominant: keeps M26/M28 loop stable} 2690 92 0 0 0.2 0.2 {}
N 2680 20 2680 -50 {}
N 2680 80 2680 460 {}
C {sg13g2_pr/cap_cpara.sym} 2100 50 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 2110 92 0 0 0.2 0.2 {}
N 2100 20 2100 -100 {}
N 2100 80 2100 460 {}
C {sg13g2_pr/cap_cpara.sym} 4360 330 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 4370 372 0 0 0.2 0.2 {}
N 4360 300 4360 260 {}
N 4360 360 4360 460 {}
C {sg13g2_pr/cap_cpara.sym} 900 50 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 910 92 0 0 0.2 0.2 {}
N 900 20 900 -100 {}
N 900 80 900 460 {}
C {sg13g2_pr/cap_cpara.sym} 40 -260 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 30 -265 0 1 0.2 0.2 {}
N 40 -290 40 -320 {}
N 40 -230 40 460 {}
C {sg13g2_pr/cap_cpara.sym} 2980 50 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 2990 92 0 0 0.2 0.2 {}
N 2980 20 2980 -50 {}
N 2980 80 2980 460 {}
