ZARIN-RATIO channel with the current-sink ring: frequency, current and stage swing against transconductor input
.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_gm.spice
.include ../spice/zr_vco_ramp.spice
.include ../build/netlist/zr_restore.spice
.include sg13g2_stdcell.spice

* supply and PD_N held high through a kit buffer
VDD vdd 0 {vdd}
VEN en_source 0 {vdd}
REN en_source en_in 10k
XBUF pd_n en_in vdd 0 sg13g2_buf_1

* bias, unused outputs into diode loads
XBIAS vdd 0 pd_n ib0 ib1 ib2 ib_ota ib_spare ib_rst ib_rst_spare zr_bias
XD0 ib0 ib0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD4 ib_spare ib_spare 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD5 ib_rst_spare ib_rst_spare 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* input through the on-resistance of a swap switch
VIN vin_source 0 0.25
RIN vin_source vin 5k
XWIN vin 0 cparasitic C=10f

* channel, the ring current sensed between ring and transconductor
XGM vdd 0 pd_n ib_ota vin iout zr_gm
VSENSE iin iout 0
XVCO vdd 0 pd_n iin outp outn zr_vco_ramp
XRST vdd 0 pd_n ib_rst outp outn clk zr_restore
XLOAD clk_out clk vdd 0 sg13g2_buf_1

* start the ring unbalanced from the operating point
.ic v(outp)=0

.control
let inputs = vector(7)
let inputs[0] = 0.15
let inputs[1] = 0.18
let inputs[2] = 0.21
let inputs[3] = 0.24
let inputs[4] = 0.27
let inputs[5] = 0.30
let inputs[6] = 0.34
setplot const
let freqs = vector(7)
let currents = vector(7)
let k = 0
foreach label 150 180 210 240 270 300 340
  let vin_now = const.inputs[const.k]
  echo "channel: input $&vin_now V"
  destroy all
  reset
  alter VIN dc = $&vin_now
  save clk vdd i(VSENSE) xgm.fb outp outn xvco.s1p xvco.s1n xvco.s2p xvco.s2n xvco.s3p xvco.s3n

  * size the run from its first periods, or stop at 40 us, which then fails the run
  stop when time > 1.5u
  tran 5n 40u
  meas tran third when v(clk)=0.5 rise=3
  meas tran fifth when v(clk)=0.5 rise=5
  let t_end = third + 24*(fifth - third)/2
  delete all
  stop when time > $&t_end
  resume

  * 20 periods from the fourth rise, once the start from the operating point has settled
  meas tran t_start when v(clk)=0.5 rise=4
  meas tran t_stop when v(clk)=0.5 rise=24
  let cycles20 = t_stop - t_start
  meas tran iring avg i(VSENSE) from=$&t_start to=$&t_stop
  meas tran vfb avg v(xgm.fb) from=$&t_start to=$&t_stop
  meas tran clk_low min v(clk) from=$&t_start to=$&t_stop
  meas tran clk_high max v(clk) from=$&t_start to=$&t_stop
  meas tran t_rise when v(clk)=0.5 rise=5
  meas tran t_fall when v(clk)=0.5 fall=1 td=$&t_rise
  meas tran t_next when v(clk)=0.5 rise=1 td=$&t_fall
  let duty = (t_fall - t_rise)/(t_next - t_rise)
  let low_pct = 100*clk_low/v(vdd)[0]
  let high_pct = 100*clk_high/v(vdd)[0]
  echo "restorer_low_pct_$label = $&low_pct"
  echo "restorer_high_pct_$label = $&high_pct"
  echo "duty_$label = $&duty"

  * levels of one output of each stage and the peak of its differential swing
  let s1_vd = v(xvco.s1p) - v(xvco.s1n)
  let s2_vd = v(xvco.s2p) - v(xvco.s2n)
  let s3_vd = v(xvco.s3p) - v(xvco.s3n)
  let s4_vd = v(outp) - v(outn)
  meas tran s1_low min v(xvco.s1p) from=$&t_start to=$&t_stop
  meas tran s1_high max v(xvco.s1p) from=$&t_start to=$&t_stop
  meas tran s1_diff max s1_vd from=$&t_start to=$&t_stop
  meas tran s2_low min v(xvco.s2p) from=$&t_start to=$&t_stop
  meas tran s2_high max v(xvco.s2p) from=$&t_start to=$&t_stop
  meas tran s2_diff max s2_vd from=$&t_start to=$&t_stop
  meas tran s3_low min v(xvco.s3p) from=$&t_start to=$&t_stop
  meas tran s3_high max v(xvco.s3p) from=$&t_start to=$&t_stop
  meas tran s3_diff max s3_vd from=$&t_start to=$&t_stop
  meas tran s4_low min v(outp) from=$&t_start to=$&t_stop
  meas tran s4_high max v(outp) from=$&t_start to=$&t_stop
  meas tran s4_diff max s4_vd from=$&t_start to=$&t_stop
  let s1_low_mv = 1000*s1_low
  let s1_high_mv = 1000*s1_high
  let s1_diff_mv = 1000*s1_diff
  let s2_low_mv = 1000*s2_low
  let s2_high_mv = 1000*s2_high
  let s2_diff_mv = 1000*s2_diff
  let s3_low_mv = 1000*s3_low
  let s3_high_mv = 1000*s3_high
  let s3_diff_mv = 1000*s3_diff
  let s4_low_mv = 1000*s4_low
  let s4_high_mv = 1000*s4_high
  let s4_diff_mv = 1000*s4_diff
  echo "stage1_low_mv_$label = $&s1_low_mv"
  echo "stage1_high_mv_$label = $&s1_high_mv"
  echo "stage1_diff_mv_$label = $&s1_diff_mv"
  echo "stage2_low_mv_$label = $&s2_low_mv"
  echo "stage2_high_mv_$label = $&s2_high_mv"
  echo "stage2_diff_mv_$label = $&s2_diff_mv"
  echo "stage3_low_mv_$label = $&s3_low_mv"
  echo "stage3_high_mv_$label = $&s3_high_mv"
  echo "stage3_diff_mv_$label = $&s3_diff_mv"
  echo "stage4_low_mv_$label = $&s4_low_mv"
  echo "stage4_high_mv_$label = $&s4_high_mv"
  echo "stage4_diff_mv_$label = $&s4_diff_mv"

  let f_mhz = 20/cycles20/1e6
  let i_ua = iring*1e6
  let r_kohm = vfb/iring/1e3
  echo "f_mhz_$label = $&f_mhz"
  echo "i_ua_$label = $&i_ua"
  echo "r_kohm_$label = $&r_kohm"
  set f_value = $&f_mhz
  set i_value = $&i_ua
  setplot const
  let freqs[k] = $f_value
  let currents[k] = $i_value
  let k = k + 1
end

* exponents of f against input and of f against current over the range
let power_vin = ln(freqs[6]/freqs[0])/ln(inputs[6]/inputs[0])
let power_i = ln(freqs[6]/freqs[0])/ln(currents[6]/currents[0])
let power_i_hi = ln(freqs[6]/freqs[3])/ln(currents[6]/currents[3])
echo "power_vin = $&power_vin"
echo "power_i = $&power_i"
echo "power_i_high = $&power_i_hi"
.endc
.end
