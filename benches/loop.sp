zr_gm loop gain with zr_vco as its load
.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_gm.spice
.include ../build/netlist/zr_vco.spice
.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* supply and power-down pin
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBUF PD_N EN VDD 0 sg13g2_buf_1

* bias, unused outputs into diode loads
XBIAS VDD 0 PD_N IB0 IB1 IB2 IB3 IBA IBB IBR0 IBR1 zr_bias
XD0 IB0 IB0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 IB1 IB1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 IB2 IB2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD3 IB3 IB3 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD4 IBR0 IBR0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD5 IBR1 IBR1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* channel A at the low end of the input range
VINA SRCA 0 dc 0.18 ac 1
XRA SRCA VINA 0 rppd w=0.5e-6 l=580e-6 m=1 b=0
XGMA VDD 0 PD_N IBA VINA IOA zr_gm
VSA IIA IOA 0
XVCOA VDD 0 PD_N IIA OPA ONA zr_vco
XLPA OPA 0 cparasitic C=5f
XLNA ONA 0 cparasitic C=5f

* channel B near V_REF
VINB SRCB 0 dc 0.31 ac 1
XRB SRCB VINB 0 rppd w=0.5e-6 l=580e-6 m=1 b=0
XGMB VDD 0 PD_N IBB VINB IOB zr_gm
VSB IIB IOB 0
XVCOB VDD 0 PD_N IIB OPB ONB zr_vco
XLPB OPB 0 cparasitic C=5f
XLNB ONB 0 cparasitic C=5f

* The ring sits at its DC balance point in the operating point. Only its input diode
* loads the transconductor, so the loop gain does not depend on the ring state.
.control
echo "loop: operating point"
op
let iout_ua = i(VSA)*1e6
print iout_ua
let iout_ua = i(VSB)*1e6
print iout_ua
echo "loop: ac"
ac dec 20 1k 1g

* derive loop gain from the closed-loop response
* The feedback node is inside zr_gm, so the loop cannot be cut here. For a unity-gain
* follower T = H/(1-H) with H = v(fb)/v(vin); this agreed with an LC break within 1.5 degrees.
let ha = v(xgma.fb)/v(vina)
let hb = v(xgmb.fb)/v(vinb)
let ta = ha/(1-ha)
let tb = hb/(1-hb)
let pa = 180+cph(ta)*180/pi
let pb = 180+cph(tb)*180/pi
meas ac ugf_hz when vdb(ta)=0
meas ac ugf_hz when vdb(tb)=0
meas ac pm_deg find pa when vdb(ta)=0
meas ac pm_deg find pb when vdb(tb)=0
.endc
.end
