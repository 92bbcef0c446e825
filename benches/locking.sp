ZARIN-RATIO locking: ring frequency ratio of zr_pair near 1 behind a supply source resistance
.include ../spice/zr_pair.spice
.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_restore.spice
.include sg13g2_stdcell.spice

* supply behind its source resistance, decoupled only by the pair's own wiring
VSUP vsup 0 {vdd}
RSUP vsup vdda {rsup_ohm + 1m}

* inputs through the generator's output resistance, V_PTAT to A and V_REF to B
VPTAT_SRC vptat_src 0 {vptat_in}
RPTAT vptat_src vptat 50k
CPTAT vptat 0 0.2p
VREF_SRC vref_src 0 {vref_in}
RREF vref_src vref 50k
CREF vref 0 0.2p

* PD_N from a kit buffer, SWAP held low
VEN en_source 0 PWL(0 0 0.2u 0 0.201u {vdd})
REN en_source en_in 10k
XBUF_PD pd_n en_in vsup 0 sg13g2_buf_1
VSW swap_in 0 0
XBUF_SW swap swap_in vsup 0 sg13g2_buf_1

* bias of both transconductors and restorers
XBIAS vdda 0 pd_n ib_gen0 ib_gen1 ib_gen2 ib_ota_a ib_ota_b ib_rst_a ib_rst_b zr_bias
XD0 ib_gen0 ib_gen0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 ib_gen1 ib_gen1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 ib_gen2 ib_gen2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* pair under test, each ring loaded by its restorer and clock buffer
XPAIR vdda 0 pd_n swap vptat vref ib_ota_a ib_ota_b ring_p_a ring_n_a ring_p_b ring_n_b zr_pair
XRST_A vdda 0 pd_n ib_rst_a ring_p_a ring_n_a clk_a zr_restore
XRST_B vdda 0 pd_n ib_rst_b ring_p_b ring_n_b clk_b zr_restore
XLOAD_A clk_a_out clk_a vsup 0 sg13g2_buf_1
XLOAD_B clk_b_out clk_b vsup 0 sg13g2_buf_1

.control
save clk_a clk_b vdda
echo "locking: 30 us with both rings running"
tran 10n 30u

* ratio over 300 cycles of the REF ring, as the counters see it
meas tran span_b trig v(clk_b) val=0.5 rise=1 td=8u targ v(clk_b) val=0.5 rise=301 td=8u
meas tran period_a trig v(clk_a) val=0.5 rise=1 td=8u targ v(clk_a) val=0.5 rise=201 td=8u
let ratio = (span_b/300)/(period_a/200)
echo "ratio = $&ratio"

* ripple of the supply at the pair
meas tran vdda_min min v(vdda) from=8u to=30u
meas tran vdda_max max v(vdda) from=8u to=30u
let ripple_mv = (vdda_max - vdda_min)*1e3
echo "ripple_mv = $&ripple_mv"
.endc
.end
