zr_bias start-up after a supply ramp and after a PD_N edge
.include ../build/netlist/zr_bias.spice
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* ramp the supply with PD_N tied high
VRAMP VDDR 0 PWL(0 0 0.2u 0 1.2u {vdd})
XRAMP VDDR 0 VDDR RA0 RA1 RA2 RA4 RA5 RA6 RA7 zr_bias
VSENSEA RA0 DA0 0
XDA0 DA0 DA0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDA1 RA1 RA1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDA2 RA2 RA2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDA4 RA4 RA4 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDA5 RA5 RA5 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDA6 RA6 RA6 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDA7 RA7 RA7 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XWA0 DA0 0 cparasitic C=20f
XWA1 RA1 0 cparasitic C=20f
XWA2 RA2 0 cparasitic C=20f
XWA4 RA4 0 cparasitic C=20f
XWA5 RA5 0 cparasitic C=20f
XWA6 RA6 0 cparasitic C=20f
XWA7 RA7 0 cparasitic C=20f

* hold the supply and raise PD_N through a kit buffer
VDD VDD 0 {vdd}
VPULSE PDSRC 0 PULSE(0 {vdd} 1u 1n 1n 100u 200u)
RSRC PDSRC PDIN 10k
XBUF PDN PDIN VDD 0 sg13g2_buf_1
XEDGE VDD 0 PDN RB0 RB1 RB2 RB4 RB5 RB6 RB7 zr_bias
VSENSEB RB0 DB0 0
XDB0 DB0 DB0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB1 RB1 RB1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB2 RB2 RB2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB4 RB4 RB4 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB5 RB5 RB5 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB6 RB6 RB6 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDB7 RB7 RB7 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XWB0 DB0 0 cparasitic C=20f
XWB1 RB1 0 cparasitic C=20f
XWB2 RB2 0 cparasitic C=20f
XWB4 RB4 0 cparasitic C=20f
XWB5 RB5 0 cparasitic C=20f
XWB6 RB6 0 cparasitic C=20f
XWB7 RB7 0 cparasitic C=20f

.control
save VDDR PDN i(VSENSEA) i(VSENSEB)
echo "startup: running both cases in one transient"
tran 5n 15u

* average the final currents over the last microsecond
meas tran ia_final avg i(VSENSEA) from=14u to=15u
meas tran ib_final avg i(VSENSEB) from=14u to=15u

* find each event as the first sample past its threshold
let vdd_level = vecmax(v(VDDR))
let past_ramp = v(VDDR) ge 0.95*vdd_level
let t_ramp = vecmin(time + (1 - past_ramp))
let past_edge = v(PDN) ge 0.5*vdd_level
let t_edge = vecmin(time + (1 - past_edge))

* find the last sample outside the 5% band
let out_a = abs(i(VSENSEA) - ia_final) gt 0.05*abs(ia_final)
let out_b = abs(i(VSENSEB) - ib_final) gt 0.05*abs(ib_final)
let settle_a = (vecmax(time*out_a) - t_ramp)*1e6
let settle_b = (vecmax(time*out_b) - t_edge)*1e6
let ib_a = ia_final*1e9
let ib_b = ib_final*1e9

echo "startup: case a, supply ramp"
echo "bias_settle_us = $&settle_a"
echo "ib_na = $&ib_a"
echo "startup: case b, PD_N edge"
echo "bias_settle_us = $&settle_b"
echo "ib_na = $&ib_b"
.endc
.end
