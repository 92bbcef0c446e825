* ZARIN-RATIO analog core bench circuit

.include ../spice/zr_analog.spice
.include sg13g2_stdcell.spice
.include conversion_words.inc
.param swap_at=15.5u

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* PD_N and SWAP from kit buffers, as the control drives them
VEN en_source 0 PWL(0 0 1u 0 1.001u {vdd})
REN en_source en_in 10k
xbuf_pd pd_n en_in vddd 0 sg13g2_buf_1
VSW swap_source 0 PWL(0 0 {swap_at} 0 {swap_at+1n} {vdd})
RSW swap_source swap_in 10k
xbuf_swap swap swap_in vddd 0 sg13g2_buf_1

xa vdda 0 pd_n swap clk_a clk_b vptat vref zr_analog

* clock loads of the logic
xload_a clk_a_out clk_a vddd 0 sg13g2_buf_1
xload_b clk_b_out clk_b vddd 0 sg13g2_buf_1

* conversion words, read back in the control section
VGAIN word_gain_node 0 {word_gain}
VOFFSET word_offset_node 0 {word_offset}
