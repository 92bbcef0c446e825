ZARIN-RATIO noise: ring input current noise of both channels, and the noise of a 12-bit reading
.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_gm.spice
.include ../build/netlist/zr_vco.spice
.include ../build/netlist/zr_restore.spice
.include sg13g2_stdcell.spice

* Sparse solver, because .noise does not run under KLU
.option sparse

* supply and PD_N held high through a kit buffer
VDD vdd 0 {vdd}
VEN en_source 0 {vdd}
REN en_source en_in 10k
XBUF pd_n en_in vdd 0 sg13g2_buf_1

* bias, unused outputs into diode loads
XBIAS vdd 0 pd_n ib0 ib1 ib2 ib_ota_ptat ib_ota_ref ib_rst_ptat ib_rst_ref zr_bias
XD0 ib0 ib0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* typical V_PTAT and V_REF at 27 C through the on-resistance of a swap switch
* Bench sources stand in for zr_gen, so its own noise is left out.
VIN_PTAT source_ptat 0 0.196
RIN_PTAT source_ptat vin_ptat 5k
XWPTAT vin_ptat 0 cparasitic C=10f
VIN_REF source_ref 0 0.306
RIN_REF source_ref vin_ref 5k
XWREF vin_ref 0 cparasitic C=10f

* channel at V_PTAT, ring current sensed between ring and transconductor
XGM_PTAT vdd 0 pd_n ib_ota_ptat vin_ptat iout_ptat zr_gm
VSENSE_PTAT iin_ptat iout_ptat 0
XVCO_PTAT vdd 0 pd_n iin_ptat outp_ptat outn_ptat zr_vco
XRST_PTAT vdd 0 pd_n ib_rst_ptat outp_ptat outn_ptat clk_ptat zr_restore
XLOAD_PTAT clk_out_ptat clk_ptat vdd 0 sg13g2_buf_1

* channel at V_REF
XGM_REF vdd 0 pd_n ib_ota_ref vin_ref iout_ref zr_gm
VSENSE_REF iin_ref iout_ref 0
XVCO_REF vdd 0 pd_n iin_ref outp_ref outn_ref zr_vco
XRST_REF vdd 0 pd_n ib_rst_ref outp_ref outn_ref clk_ref zr_restore
XLOAD_REF clk_out_ref clk_ref vdd 0 sg13g2_buf_1

* test currents into the ring inputs, for their transimpedance
* Both can stay on, because no signal path joins the two ring inputs.
ITEST_PTAT 0 iin_ptat dc 0 ac 1
ITEST_REF 0 iin_ref dc 0 ac 1

* one transconductor segment alone, and a plain resistor to compare its noise with
ITEST_R 0 rppd_test dc 0 ac 1
XRTEST rppd_test 0 0 rppd w=0.5e-6 l=72e-6 m=1 b=0
ITEST_P 0 plain_test dc 0 ac 1
RTEST plain_test 0 36k

.control
* window of 4096 REF periods at 10 MHz
let window = 4096/10e6
* ring frequency taken as I^0.8, the exponent of the channel bench at tt
let power = 0.8
* 467 C per unit ratio at a ratio of 0.70, from the 12-bit span
let gain_c = 467
let ratio = 0.70
let points = 100

* operating point
* The ring is static here, so its own jitter and the noise of its tails are left out.
op
set operating = $curplot
setplot const
let current_ptat = abs({$operating}.vsense_ptat#branch)
let current_ref = abs({$operating}.vsense_ref#branch)
let ptat_ua = current_ptat*1e6
let ref_ua = current_ref*1e6
echo "current_ua_ptat = $&ptat_ua"
echo "current_ua_ref = $&ref_ua"

* rppd check at 100 kHz
* The ratio of noise power to Re(Z) of rppd over that of a plain resistor is 1 if rppd makes its 4kT/R.
noise v(rppd_test) ITEST_R dec 10 1k 1meg
setplot previous
set rppd_spectrum = $curplot
noise v(plain_test) ITEST_P dec 10 1k 1meg
setplot previous
set plain_spectrum = $curplot
ac dec 10 1k 1meg
set test_response = $curplot
setplot const
let rppd_kt = {$rppd_spectrum}.onoise_spectrum[20]^2/real({$test_response}.rppd_test[20])
let plain_kt = {$plain_spectrum}.onoise_spectrum[20]^2/real({$test_response}.plain_test[20])
let rppd_noise_ratio = rppd_kt/plain_kt
let rppd_kohm = real({$test_response}.rppd_test[20])/1e3
echo "rppd_kohm = $&rppd_kohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* each ring input: voltage noise, then transimpedance from a 1 A test current
foreach channel ptat ref
  noise v(iin_$channel) ITEST_$channel dec $&points 10 10meg
  setplot previous
  set spectrum = $curplot
  ac dec $&points 10 10meg
  set response = $curplot
  setplot const

  * relative current noise density, ppm/sqrt(Hz)
  let density = {$spectrum}.onoise_spectrum/mag({$response}.iin_$channel)/current_$channel
  let density_1k = density[2*points]*1e6
  let density_100k = density[4*points]*1e6
  echo "noise_1khz_ppm_$channel = $&density_1k"
  echo "noise_100khz_ppm_$channel = $&density_100k"

  * window average, 10 Hz to 10 MHz on a log grid
  * Flicker below 10 Hz is left to drift between readings, and the result grows with ln(1/f_low).
  * Above 2/T sinc^2 swings faster than the grid, so its mean 1/(2x^2) is used there.
  * Above a few MHz S_v/|Z|^2 overstates the mirrored noise, but the weight there is below 1e-8.
  let freq = {$spectrum}.frequency
  let x = pi*freq*window
  let weight = (sin(x)/x)^2*(x lt 4*pi) + 0.5/x^2*(x ge 4*pi)
  let steps = weight*freq*ln(10)/points
  let variance_$channel = mean((power*density)^2*steps)*length(steps)
  * white part alone, the 100 kHz level taken as flat over the band
  let white = mean((power*density[4*points])^2*steps)*length(steps)
  let window_ppm = sqrt(variance_$channel)*1e6
  let white_ppm = sqrt(white)*1e6
  echo "window_ppm_$channel = $&window_ppm"
  echo "white_ppm_$channel = $&white_ppm"
end

* reading noise
* The channels are taken as uncorrelated, although the bias they share partly cancels in the ratio.
let reading_c = gain_c*ratio*sqrt(variance_ptat + variance_ref)
echo "reading_noise_c = $&reading_c"
.endc
.end
