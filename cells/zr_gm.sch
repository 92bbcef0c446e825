v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rppd-degenerated transconductor} -1120 -540 0 0 0.6 0.6 {}
C {iopin.sym} -1120 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1120 380 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1120 -100 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -880 40 0 0 {name=p4 lab=IB}
C {ipin.sym} -120 -80 0 0 {name=p5 lab=VIN}
C {opin.sym} 1300 -280 0 0 {name=p6 lab=IOUT}
N -1120 -400 620 -400 {}
N -1120 380 2320 380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -300 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L: low leakage} -970 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 100 0 0 {name=M16 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L: low leakage} -970 140 0 0 0.2 0.2 {}
N -1120 -100 -1020 -100 {}
N -1020 -300 -1020 100 {}
N -980 -270 -980 70 {}
N -980 -300 -980 -330 {}
N -980 -330 -980 -400 {}
N -980 100 -980 130 {}
N -980 130 -980 380 {}
N -980 -100 -920 -100 {}
C {lab_pin.sym} -920 -100 2 0 {name=l1 lab=PDB}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 100 0 1 {name=M1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IB diode, long: low leakage} -570 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=M2 l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of IB} -370 140 0 0 0.2 0.2 {}
N -880 40 -780 40 {}
N -780 40 -580 40 {}
N -580 40 -500 40 {}
N -580 70 -580 40 {}
N -500 40 -500 100 {}
N -540 100 -420 100 {}
N -580 100 -580 130 {}
N -580 130 -580 380 {}
N -380 100 -380 130 {}
N -380 130 -380 380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M3 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS bias diode, 2 units} -370 -260 0 0 0.2 0.2 {}
N -380 -300 -380 -330 {}
N -380 -330 -380 -400 {}
N -420 -300 -420 -220 {}
N -380 -270 -380 -220 {}
N -380 -220 -380 70 {}
N -580 -220 -420 -220 {}
N -420 -220 -380 -220 {}
N -380 -220 80 -220 {}
N 80 -220 580 -220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M4 l=4u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 2 units: 0.1 uA} 130 -260 0 0 0.2 0.2 {}
N 120 -300 120 -330 {}
N 120 -330 120 -400 {}
N 80 -300 80 -220 {}
N 120 -270 120 -140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage 1 unit: half the tail} 630 -260 0 0 0.2 0.2 {}
N 620 -300 620 -330 {}
N 620 -330 620 -400 {}
N 580 -300 580 -220 {}
N 620 -270 620 -160 {}
N 620 -160 620 40 {}
N 620 40 620 70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -80 0 1 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide pair: low VSG and offset} 270 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide pair: low VSG and offset} 30 -40 0 0 0.2 0.2 {}
N -120 -80 -20 -80 {}
N 20 -80 20 -110 {}
N 260 -80 260 -110 {}
N 20 -110 20 -140 {}
N 260 -110 260 -140 {}
N 20 -140 120 -140 {}
N 120 -140 260 -140 {}
C {lab_wire.sym} 230 -140 0 0 {name=l2 lab=TAIL}
N 20 -50 20 10 {}
N 20 10 20 70 {}
N 260 -50 260 40 {}
N 260 40 260 70 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long load: low gm, low offset} 270 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 1 {name=M9 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long load: low gm, low offset} 30 140 0 0 0.2 0.2 {}
N 60 100 220 100 {}
N 260 40 200 40 {}
N 200 40 200 100 {}
N 20 100 20 130 {}
N 20 130 20 380 {}
N 260 100 260 130 {}
N 260 130 260 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M10 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M8 at half the tail} 630 140 0 0 0.2 0.2 {}
N 20 10 480 10 {}
N 480 10 540 10 {}
N 540 10 540 100 {}
N 540 100 580 100 {}
N 620 100 620 130 {}
N 620 130 620 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=M11 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass device: long, low PD leakage} 1130 -120 0 0 0.2 0.2 {}
N 620 -160 1080 -160 {}
N 1120 -190 1120 -280 {}
N 1120 -280 1300 -280 {}
N 1120 -130 1120 -80 {}
N 1120 -80 1120 -50 {}
N 1120 -160 1130 -160 {}
N 1130 -160 1130 -200 {}
N 1130 -200 1180 -200 {}
C {lab_pin.sym} 1180 -200 2 0 {name=l3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 -20 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {Miller cap from the follower output} 350 -100 0 0 0.2 0.2 {}
N 300 -80 480 -80 {}
N 480 -80 1120 -80 {}
N 480 -80 480 -50 {}
C {lab_wire.sym} 900 -80 0 0 {name=l4 lab=FB}
C {sg13g2_pr/rppd.sym} 1120 -20 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1250 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 80 0 0 {name=R2 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1250 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 180 0 0 {name=R3 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1250 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 280 0 0 {name=R4 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1250 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 280 2 1 {name=R5 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1550 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 180 2 1 {name=R6 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1550 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 80 2 1 {name=R7 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1550 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 80 0 0 {name=R8 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1850 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 180 0 0 {name=R9 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1850 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 280 0 0 {name=R10 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 1850 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 280 2 1 {name=R11 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2150 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 180 2 1 {name=R12 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2150 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 80 2 1 {name=R13 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2150 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 80 0 0 {name=R14 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2450 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 180 0 0 {name=R15 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2450 175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 280 0 0 {name=R16 w=0.5e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one of equal units} 2450 275 0 0 0.2 0.2 {}
N 1120 10 1120 50 {}
N 1120 110 1120 150 {}
N 1120 210 1120 250 {}
N 1120 310 1120 330 {}
N 1120 330 1420 330 {}
N 1420 330 1420 310 {}
N 1420 250 1420 210 {}
N 1420 150 1420 110 {}
N 1420 50 1420 30 {}
N 1420 30 1720 30 {}
N 1720 30 1720 50 {}
N 1720 110 1720 150 {}
N 1720 210 1720 250 {}
N 1720 310 1720 330 {}
N 1720 330 2020 330 {}
N 2020 330 2020 310 {}
N 2020 250 2020 210 {}
N 2020 150 2020 110 {}
N 2020 50 2020 30 {}
N 2020 30 2320 30 {}
N 2320 30 2320 50 {}
N 2320 110 2320 150 {}
N 2320 210 2320 250 {}
N 2320 310 2320 380 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M12 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD: PMOS bias off} -570 -260 0 0 0.2 0.2 {}
N -620 -300 -640 -300 {}
C {lab_pin.sym} -640 -300 0 0 {name=l5 lab=PD_N}
N -580 -300 -580 -330 {}
N -580 -330 -580 -400 {}
N -580 -270 -580 -220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD: IB line low} -770 140 0 0 0.2 0.2 {}
N -820 100 -840 100 {}
C {lab_pin.sym} -840 100 0 0 {name=l6 lab=PDB}
N -780 70 -780 40 {}
N -780 100 -780 130 {}
N -780 130 -780 380 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M14 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD: pass device off, long for low leakage} 830 140 0 0 0.2 0.2 {}
N 780 100 760 100 {}
C {lab_pin.sym} 760 100 0 0 {name=l7 lab=PDB}
N 820 70 820 40 {}
N 820 40 620 40 {}
N 820 100 820 130 {}
N 820 130 820 380 {}
