ZARIN-RATIO ring study: current-sink stages with replica-held clamps, ideal current and ideal amplifier
.param vtop=0.45

* one stage: tail, pair, half-tail sinks, clamps to the shared clamp gate
.subckt study_stage vdd ip in op on bias nb vc
xtail t bias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1
xpair1 on ip t vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpair2 op in t vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* wide sinks stay in weak inversion, so their saturation voltage does not follow the current
xsink1 on nb 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xsink2 op nb 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xclamp1 0 vc on vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xclamp2 0 vc op vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
xwire1 on 0 cparasitic C=2f
xwire2 op 0 cparasitic C=2f
.ends study_stage

* supply and ring current
VDD vdd 0 {vdd}
IIN bias 0 0.25u
xdiode bias bias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 m=1

* four stages, the last crossed
x1 vdd p4 n4 p1 n1 bias nb vc study_stage
x2 vdd p1 n1 p2 n2 bias nb vc study_stage
x3 vdd p2 n2 p3 n3 bias nb vc study_stage
x4 vdd p3 n3 n4 p4 bias nb vc study_stage

* sink bias at half the tail current
xbias_p nb bias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
xbias_n nb nb 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* replica clamp at the clamp's share of the tail current, held at vtop by an ideal integrator
xrep_p y bias vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
xrep_clamp 0 vc y vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
VTOP vtop_ref 0 {vtop}
GAMP vc 0 y vtop_ref 0.5u
CAMP vc 0 1p

.ic v(p4)=0 v(n4)=0.3 v(vc)=0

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
let k = 0
foreach label 150 180 210 240 270 300 340
  * scale the current as a 600 kOhm transconductor would
  let i_now = const.inputs[const.k]/0.15*0.25e-6
  echo "ring study: current $&i_now A"
  destroy all
  reset
  alter IIN dc = $&i_now
  save p1 p4 n4 y

  * 5 us for the clamp loop to settle, then 10 periods
  tran 0.2n 8u 5u
  meas tran t_start when v(p4)=v(n4) rise=2
  meas tran t_stop when v(p4)=v(n4) rise=12
  meas tran node_low min v(p1) from=$&t_start to=$&t_stop
  meas tran node_high max v(p1) from=$&t_start to=$&t_stop
  meas tran replica avg v(y) from=$&t_start to=$&t_stop
  let f_mhz = 10/(t_stop - t_start)/1e6
  let low_mv = 1000*node_low
  let high_mv = 1000*node_high
  let replica_mv = 1000*replica
  echo "f_mhz_$label = $&f_mhz"
  echo "node_low_mv_$label = $&low_mv"
  echo "node_high_mv_$label = $&high_mv"
  echo "replica_mv_$label = $&replica_mv"
  set f_value = $&f_mhz
  setplot const
  let freqs[k] = $f_value
  let k = k + 1
end

* exponent of f against current over the range
let power_i = ln(freqs[6]/freqs[0])/ln(inputs[6]/inputs[0])
echo "power_i = $&power_i"
.endc
.end
