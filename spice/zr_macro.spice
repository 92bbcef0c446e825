* ZARIN-RATIO macro with co-simulated control

.include zr_analog.spice

.subckt zr_macro VDDA VDDD VSS EN RST_N WIN BUSY DONE CODE_WIN CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* analog core
xanalog VDDA VSS pd_n swap clk_a clk_b vptat vref zr_analog

* input and clock buffers of the logic
xbuf_en en_in EN VDDD VSS sg13g2_buf_1
xbuf_rst rst_in RST_N VDDD VSS sg13g2_buf_1
xbuf_win win_in WIN VDDD VSS sg13g2_buf_1
xbuf_clk_a clk_a_in clk_a VDDD VSS sg13g2_buf_1
xbuf_clk_b clk_b_in clk_b VDDD VSS sg13g2_buf_1

* control, listed MSB first as d_cosim packs its vectors
abridge_in [clk_b_in clk_a_in win_in en_in rst_in] [d_clk_b d_clk_a d_win d_en d_rst] zr_to_logic
alogic [d_clk_b d_clk_a d_win d_en d_rst]
+ [d_busy d_done d_code_win d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_swap d_ana_en] zr_logic
abridge_out [d_ana_en d_swap] [ana_en_out swap_out] zr_from_logic
abridge_code [d_busy d_done d_code_win d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [BUSY DONE CODE_WIN CODE12 CODE11 CODE10 CODE9 CODE8
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] zr_from_logic

* output buffers that drive analog pins
xbuf_pd pd_n ana_en_out VDDD VSS sg13g2_buf_1
xbuf_swap swap swap_out VDDD VSS sg13g2_buf_1

.model zr_to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=20p fall_delay=20p)
.model zr_from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model zr_logic d_cosim simulation="$ROOT/build/cosim/zr_ctrl_cosim.so"

.ends zr_macro
