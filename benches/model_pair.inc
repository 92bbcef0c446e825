* Drawn pair driven from bench inputs, each ring loaded by its restorer and clock buffer

* supply, PD_N held high and SWAP low through kit buffers
VDDA vdda 0 {vdd}
VEN en_source 0 {vdd}
REN en_source en_in 10k
XBUF_PD pd_n en_in vdda 0 sg13g2_buf_1
VSW swap_source 0 0
RSW swap_source swap_in 10k
XBUF_SW swap swap_in vdda 0 sg13g2_buf_1

* inputs through the generator's output resistance
VINA vina_src 0 0.2
RINA vina_src vptat 50k
CINA vptat 0 0.2p
VINB vinb_src 0 0.3
RINB vinb_src vref 50k
CINB vref 0 0.2p

* bias of both transconductors and restorers
XBIAS vdda 0 pd_n ib_gen0 ib_gen1 ib_gen2 ib_ota_a ib_ota_b ib_rst_a ib_rst_b zr_bias
XD0 ib_gen0 ib_gen0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 ib_gen1 ib_gen1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 ib_gen2 ib_gen2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* pair under test
XPAIR vdda 0 pd_n swap vptat vref ib_ota_a ib_ota_b ring_p_a ring_n_a ring_p_b ring_n_b zr_pair
XRST_A vdda 0 pd_n ib_rst_a ring_p_a ring_n_a clk_a zr_restore
XRST_B vdda 0 pd_n ib_rst_b ring_p_b ring_n_b clk_b zr_restore
XLOAD_A clk_a_out clk_a vdda 0 sg13g2_buf_1
XLOAD_B clk_b_out clk_b vdda 0 sg13g2_buf_1

* start both rings unbalanced from the operating point
.ic v(ring_p_a)=0 v(ring_p_b)=0

* routing to the restorers, as in zr_analog
XWPA ring_p_a 0 cparasitic C=3f
XWNA ring_n_a 0 cparasitic C=3f
XWPB ring_p_b 0 cparasitic C=3f
XWNB ring_n_b 0 cparasitic C=3f
