ZARIN-RATIO ratio: channel frequency ratio in both swap states at 0 and 70 C
.include analog.inc

.control
save clk_a clk_b
foreach celsius 0 70
  echo "ratio: analog core at $celsius C"
  destroy all
  reset
  option temp=$celsius
  tran 10n 25u

  * periods over 30 cycles before and after the swap
  meas tran period_a0 trig v(clk_a) val=0.5 rise=1 td=9u targ v(clk_a) val=0.5 rise=31 td=9u
  meas tran period_b0 trig v(clk_b) val=0.5 rise=1 td=9u targ v(clk_b) val=0.5 rise=31 td=9u
  meas tran period_a1 trig v(clk_a) val=0.5 rise=1 td=18u targ v(clk_a) val=0.5 rise=31 td=18u
  meas tran period_b1 trig v(clk_b) val=0.5 rise=1 td=18u targ v(clk_b) val=0.5 rise=31 td=18u
  let ratio = (period_b0/period_a0 + period_a1/period_b1)/2
  echo "ratio_t$celsius = $&ratio"
end
.endc
.end
