ZARIN-RATIO spread: untrimmed reading at 27 C from ring periods in both swap states
.include analog.inc

.control
save clk_a clk_b word_gain_node word_offset_node
tran 10n 25u
let gain = v(word_gain_node)[0]
let offset = v(word_offset_node)[0]

* periods over 30 cycles before and after the swap
meas tran period_a0 trig v(clk_a) val=0.5 rise=1 td=9u targ v(clk_a) val=0.5 rise=31 td=9u
meas tran period_b0 trig v(clk_b) val=0.5 rise=1 td=9u targ v(clk_b) val=0.5 rise=31 td=9u
meas tran period_a1 trig v(clk_a) val=0.5 rise=1 td=18u targ v(clk_a) val=0.5 rise=31 td=18u
meas tran period_b1 trig v(clk_b) val=0.5 rise=1 td=18u targ v(clk_b) val=0.5 rise=31 td=18u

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
