ZARIN-RATIO spread: untrimmed reading at 27 C from ring periods in both swap states
.include analog.inc

* Start from the operating point with PD_N high and the positive output of each ring
* held low, so that both rings start unbalanced and the wake-up is not simulated
.ic v(xa.ring_p_a)=0 v(xa.ring_p_b)=0

.control
save clk_a clk_b swap word_gain_node word_offset_node
let supply = @VDDA[dc]
alter @VEN[pwl] = [ 0 $&supply 1 $&supply ]
alter @VSW[pwl] = [ 0 0 1 0 ]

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

* swap after 16 cycles of the slower ring, measure again 8 of its cycles later, and leave
* room for a channel that runs slower after the swap
let t_swap = third_a + 16*slowest
if third_b gt third_a
  let t_swap = third_b + 16*slowest
end

* Move a swap that falls before the sizing stop (fast rings) to the stop, so that the
* settling time still counts from the real swap
let t_sized = time[length(time) - 1]
if t_swap lt t_sized
  let t_swap = t_sized
end
let t_swap_end = t_swap + 1e-9
let t_second = t_swap + 8*slowest
let t_end = t_second + 15*slowest
alter @VSW[pwl] = [ 0 0 $&t_swap 0 $&t_swap_end $&supply ]
delete all
stop when time > $&t_end
resume

* Take 12 periods in each swap state. The rings pull each other's periods by about 1.5%
* from cycle to cycle at their beat rate, so shorter windows read noisier. The first
* window starts at the fifth rise, once the start from the operating point has settled.
let gain = v(word_gain_node)[0]
let offset = v(word_offset_node)[0]
meas tran period_a0 trig v(clk_a) val=0.5 rise=5 targ v(clk_a) val=0.5 rise=17
meas tran period_b0 trig v(clk_b) val=0.5 rise=5 targ v(clk_b) val=0.5 rise=17
meas tran period_a1 trig v(clk_a) val=0.5 rise=1 td=$&t_second targ v(clk_a) val=0.5 rise=13 td=$&t_second
meas tran period_b1 trig v(clk_b) val=0.5 rise=1 td=$&t_second targ v(clk_b) val=0.5 rise=13 td=$&t_second
meas tran end_a0 when v(clk_a)=0.5 rise=17
meas tran end_b0 when v(clk_b)=0.5 rise=17
meas tran swap_seen when v(swap)=0.5 rise=1
if swap_seen lt end_a0 or swap_seen lt end_b0
  echo "Error: the channels swapped inside the first measurement"
end

* reading with and without the swap
let ratio_unswapped = period_b0/period_a0
let ratio = (ratio_unswapped + period_a1/period_b1)/2
let ratio_c = gain*ratio + offset
let unswapped_c = gain*ratio_unswapped + offset
echo "ratio = $&ratio"
echo "ratio_c = $&ratio_c"
echo "unswapped_c = $&unswapped_c"
.endc
.end
