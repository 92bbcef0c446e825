* Generator fed by the bias, PD_N held high

* supplies, generator on its own source
VDDB vddb 0 {vdd}
VDDG vddg 0 {vdd}
VDDL vddl 0 {vdd}

* PD_N through a kit buffer
RSRC vddl pd_in 10k
XBUF pd_n pd_in vddl 0 sg13g2_buf_1

* bias, generator inputs sensed
XBIAS vddb 0 pd_n g0 g1 g2 oa ob ra rb zr_bias
VS0 g0 ib0 0
VS1 g1 ib1 0
VS2 g2 ib2 0
XDOA oa oa 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDOB ob ob 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDRA ra ra 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDRB rb rb 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* generator under test, loaded by the transconductor input gates
XGEN vddg 0 pd_n ib0 ib1 ib2 vptat vref zr_gen
XLP vddg vptat vddg vddg sg13_lv_pmos w=2u l=1u ng=1 m=1
XLR vddg vref vddg vddg sg13_lv_pmos w=2u l=1u ng=1 m=1
XWP vptat 0 cparasitic C=5f
XWR vref 0 cparasitic C=5f
