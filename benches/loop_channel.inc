* Transconductor loops with their ring as load

* supply and power-down pin
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBUF PD_N EN VDD 0 sg13g2_buf_1

* bias, unused outputs into diode loads
XBIAS VDD 0 PD_N IB0 IB1 IB2 IBA IBB IBR0 IBR1 zr_bias
XD0 IB0 IB0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 IB1 IB1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 IB2 IB2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD4 IBR0 IBR0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD5 IBR1 IBR1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* channel A at the low end of the input range
VINA_SOURCE SRCA 0 dc 0.18 ac 0
XRA SRCA VINA 0 rppd w=0.5e-6 l=580e-6 m=1 b=0
XGMA VDD 0 PD_N IBA VINA IOA gm_a_x gm_a_y zr_gm_open
VSA IIA IOA 0
XVCOA VDD 0 PD_N IIA OPA ONA zr_vco
XLPA OPA 0 cparasitic C=5f
XLNA ONA 0 cparasitic C=5f

* channel B near V_REF
VINB_SOURCE SRCB 0 dc 0.31 ac 0
XRB SRCB VINB 0 rppd w=0.5e-6 l=580e-6 m=1 b=0
XGMB VDD 0 PD_N IBB VINB IOB gm_b_x gm_b_y zr_gm_open
VSB IIB IOB 0
XVCOB VDD 0 PD_N IIB OPB ONB zr_vco
XLPB OPB 0 cparasitic C=5f
XLNB ONB 0 cparasitic C=5f
