* ZARIN-RATIO ring VCO with current-sink loads

.subckt zr_vco_ramp VDD VSS PD_N IIN OUTP OUTN

* input mirror, 16 um2 for matching as in zr_vco
xm1 IIN IIN VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1

* sink bias: half the tail width, so each sink takes half a tail current
xm2 NB IIN VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1
* long sink diode: the sinks see the whole swing on their drains
xm3 NB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* stage 1
xm4 T1 IIN VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
xm5 S1P OUTN T1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm6 S1N OUTP T1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm7 S1P NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
xm8 S1N NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* stage 2
xm9 T2 IIN VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
xm10 S2P S1N T2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm11 S2N S1P T2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm12 S2P NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
xm13 S2N NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* stage 3
xm14 T3 IIN VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
xm15 S3P S2N T3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm16 S3N S2P T3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm17 S3P NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
xm18 S3N NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* stage 4, crossed back to stage 1
xm19 T4 IIN VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
xm20 OUTN S3N T4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm21 OUTP S3P T4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm22 OUTN NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
xm23 OUTP NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1

* wire estimates
xc1 S1P VSS cparasitic C=2f
xc2 S1N VSS cparasitic C=2f
xc3 S2P VSS cparasitic C=2f
xc4 S2N VSS cparasitic C=2f
xc5 S3P VSS cparasitic C=2f
xc6 S3N VSS cparasitic C=2f
xc7 OUTP VSS cparasitic C=2f
xc8 OUTN VSS cparasitic C=2f

* power-down: mirror line high
xm24 IIN PD_N VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1

* hold timer, as in zr_vco: a weak stack discharges HOLD for about 1 us after PD_N rises
xm25 HOLD PD_N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
xm26 HOLD PD_N HS VSS sg13_lv_nmos w=0.15u l=50u ng=1 m=1
xm27 HS PD_N VSS VSS sg13_lv_nmos w=0.15u l=50u ng=1 m=1
xc9 HOLD VSS cap_cmim w=12u l=12u m=1
xm28 RUN HOLD VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1
xm29 RUN HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* wake-up sink on the mirror line, long to limit its current
xm30 IIN PD_N SINK VSS sg13_lv_nmos w=0.15u l=8u ng=1 m=1
xm31 SINK HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* unbalanced start: S1P held low and tail 1 steered into S1N until release
xm32 S1P HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xm33 S1N RUN T1 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1

* dummies that balance the two switches
xm34 S1N VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
xm35 S1P VDD T1 VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1

.ends zr_vco_ramp
