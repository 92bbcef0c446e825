* Analog core with kit buffers on PD_N and SWAP, as the control drives them

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* PD_N and SWAP through their source resistance, altered in the control section
VEN en_source 0 PWL(0 {vdd} 1 {vdd})
REN en_source en_in 10k
xbuf_pd pd_n en_in vddd 0 sg13g2_buf_1
VSW swap_source 0 PWL(0 0 1 0)
RSW swap_source swap_in 10k
xbuf_swap swap swap_in vddd 0 sg13g2_buf_1

xa vdda 0 pd_n swap clk_a clk_b vptat vref zr_analog

* clock loads of the logic
xload_a clk_a_out clk_a vddd 0 sg13g2_buf_1
xload_b clk_b_out clk_b vddd 0 sg13g2_buf_1

* start both rings unbalanced from the operating point
.ic v(xa.ring_p_a)=0 v(xa.ring_p_b)=0
