ZARIN-RATIO pair: swap-averaged ring frequency ratio of zr_pair at 1.1 and 1.3 V, 27 C and, with corner_runs=1, the corner temperature
.include ../spice/zr_pair.spice
.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_restore.spice
.include sg13g2_stdcell.spice
.include conversion_words.inc

* supply, altered per run, and the corner temperature read back
VDDA vdda 0 {vdd}
BTEMP temp_node 0 V={temper}

* Run the corner temperature as well only when asked (make corner-temps), because the
* row is at 27 C and the extra runs double the bench's time
.param corner_runs=0
BRUNS runs_node 0 V={corner_runs}

* typical generator outputs at 27 C, through the generator's output resistance
VPTAT_SRC vptat_src 0 0.1964
RPTAT vptat_src vptat 50k
CPTAT vptat 0 0.2p
VREF_SRC vref_src 0 0.3064
RREF vref_src vref 50k
CREF vref 0 0.2p

* PD_N and SWAP from kit buffers
VEN en_source 0 PWL(0 {vdd} 1 {vdd})
REN en_source en_in 10k
XBUF_PD pd_n en_in vdda 0 sg13g2_buf_1
VSW swap_source 0 PWL(0 0 1 0)
RSW swap_source swap_in 10k
XBUF_SW swap swap_in vdda 0 sg13g2_buf_1

* bias of both transconductors and restorers
XBIAS vdda 0 pd_n ib_gen0 ib_gen1 ib_gen2 ib_ota_a ib_ota_b ib_rst_a ib_rst_b zr_bias
XD0 ib_gen0 ib_gen0 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD1 ib_gen1 ib_gen1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XD2 ib_gen2 ib_gen2 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* conversion gain, read back in the control section
VGAIN word_gain_node 0 {word_gain}

* pair under test, each ring loaded by its restorer and clock buffer
XPAIR vdda 0 pd_n swap vptat vref ib_ota_a ib_ota_b ring_p_a ring_n_a ring_p_b ring_n_b zr_pair
XRST_A vdda 0 pd_n ib_rst_a ring_p_a ring_n_a clk_a zr_restore
XRST_B vdda 0 pd_n ib_rst_b ring_p_b ring_n_b clk_b zr_restore
XLOAD_A clk_a_out clk_a vdda 0 sg13g2_buf_1
XLOAD_B clk_b_out clk_b vdda 0 sg13g2_buf_1

* Start from the operating point with PD_N high and one node of each ring held low,
* so that both rings start unbalanced without simulating the wake-up
.ic v(ring_p_a)=0 v(ring_p_b)=0

.control
save temp_node runs_node
op
let corner_temp = v(temp_node)
let corner_runs = v(runs_node)
set corner_celsius = $&corner_temp
set temps = ( 27 )
if corner_runs gt 0.5 and abs(corner_temp - 27) gt 0.01
  set temps = ( 27 $corner_celsius )
end

* keep the results where destroy cannot reach them
setplot const
let ratios = vector(4)
let k = 0
foreach celsius $temps
  foreach supply 1.1 1.3
    echo "pair: both swap states at $supply V, $celsius C"
    destroy all
    delete all
    reset
    option temp=$celsius
    alter VDDA dc=$supply
    alter @VEN[pwl] = [ 0 $supply 1 $supply ]
    alter @VSW[pwl] = [ 0 0 1 0 ]
    save clk_a clk_b swap word_gain_node

    * size the run from the first periods, or stop at 20 us, which then fails the run
    stop when time > 1.5u
    tran 10n 20u
    meas tran third_a when v(clk_a)=0.5 rise=3
    meas tran third_b when v(clk_b)=0.5 rise=3
    meas tran fifth_a when v(clk_a)=0.5 rise=5
    meas tran fifth_b when v(clk_b)=0.5 rise=5
    let slowest = (fifth_a - third_a)/2
    if fifth_b - third_b gt fifth_a - third_a
      let slowest = (fifth_b - third_b)/2
    end

    * swap after 18 cycles of the slower ring, measure again 6 of its cycles later, and
    * leave room for a channel that runs slower after the swap
    let t_swap = third_a + 18*slowest
    if third_b gt third_a
      let t_swap = third_b + 18*slowest
    end
    let t_swap_end = t_swap + 1e-9
    let t_second = t_swap + 6*slowest
    let t_end = t_second + 24*slowest
    alter @VSW[pwl] = [ 0 0 $&t_swap 0 $&t_swap_end $supply ]
    delete all
    stop when time > $&t_end
    resume

    * periods over 16 cycles in each swap state
    meas tran period_a0 trig v(clk_a) val=0.5 rise=3 targ v(clk_a) val=0.5 rise=19
    meas tran period_b0 trig v(clk_b) val=0.5 rise=3 targ v(clk_b) val=0.5 rise=19
    meas tran period_a1 trig v(clk_a) val=0.5 rise=1 td=$&t_second targ v(clk_a) val=0.5 rise=17 td=$&t_second
    meas tran period_b1 trig v(clk_b) val=0.5 rise=1 td=$&t_second targ v(clk_b) val=0.5 rise=17 td=$&t_second
    meas tran swap_seen when v(swap)=0.5 rise=1
    if swap_seen lt third_a + period_a0 or swap_seen lt third_b + period_b0
      echo "Error: the channels swapped inside the first measurement"
    end
    let ratio = (period_b0/period_a0 + period_a1/period_b1)/2
    echo "ratio at $supply V, $celsius C: $&ratio"
    set ratio_value = $&ratio
    let gain = v(word_gain_node)[0]
    set gain_value = $&gain
    setplot const
    let ratios[k] = $ratio_value
    let k = k + 1
  end
end

* reading shift through the conversion gain; the row is at 27 C, the corner temperature is printed beside it when run
let shift_c = abs(ratios[1] - ratios[0])*$gain_value
echo "shift_c = $&shift_c"
if k gt 2
  let shift_corner_c = abs(ratios[3] - ratios[2])*$gain_value
  echo "shift_corner_c = $&shift_corner_c"
end
.endc
.end
