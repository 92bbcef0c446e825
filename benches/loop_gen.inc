* Generator loops, fed by zr_bias and loaded as in the core

* supply and power-down pin
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
REN EN PD_IN 10k
XBUF PD_N PD_IN VDD 0 sg13g2_buf_1

* bias, channel outputs into diode loads
XBIAS VDD 0 PD_N IB0 IB1 IB2 IBA IBB IBR0 IBR1 zr_bias
XDA IBA IBA 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB IBB IBB 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDR0 IBR0 IBR0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDR1 IBR1 IBR1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* generator, opened at its three loops
XGEN VDD 0 PD_N IB0 IB1 IB2 VPTAT VREF fvf_x fvf_y delta1_x delta1_y delta2_x delta2_y zr_gen_open

* OTA input gates behind the swap switch, and the routing to them
XLP VDD VPTAT VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XLR VDD VREF VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XWP VPTAT 0 cparasitic C=10f
XWR VREF 0 cparasitic C=10f
