ZARIN-RATIO wake-up: enable edge to the first count, and ring settling before it
.include macro.inc

.control
* keep the default truncation-error control, which XSPICE would lower to 1
set xtrtol=7
save en_source busy xm.clk_a xm.clk_b

* Use the span bench's reltol of 5e-4, which runs about twice as fast as 1e-4. It moved the
* first count and the settling lead by at most 0.03 us at each corner.
option reltol=5e-4

* stop at the first count, or at 36 us, which then fails the run
stop when v(busy) > 0.5
tran 2n 36u

* first count: BUSY rises on the edge that opens the first window
meas tran t_enable when v(en_source)=0.5 rise=1
meas tran t_first when v(busy)=0.5 rise=1
let first_count_us = (t_first - t_enable)*1e6
echo "first_count_us = $&first_count_us"

* run on until both rings have given the 25 edges measured below, with 10% to spare
let lookback = t_first - 1.5e-6
meas tran recent_a trig v(xm.clk_a) val=0.5 rise=1 td=$&lookback targ v(xm.clk_a) val=0.5 rise=3 td=$&lookback
meas tran recent_b trig v(xm.clk_b) val=0.5 rise=1 td=$&lookback targ v(xm.clk_b) val=0.5 rise=3 td=$&lookback
let slowest = recent_a/2
if recent_b gt recent_a
  let slowest = recent_b/2
end
let t_checked = t_first + 1e-6 + 28*slowest
delete all
stop when time > $&t_checked
resume

* Take the final periods over 24 cycles, 1 us into the first half window. At ff_hot, 85 C
* the rings beat about every 10 cycles, and 24 cycles set the same settling times as 40.
let final_start = t_first + 1e-6
meas tran final_a trig v(xm.clk_a) val=0.5 rise=1 td=$&final_start targ v(xm.clk_a) val=0.5 rise=25 td=$&final_start
meas tran final_b trig v(xm.clk_b) val=0.5 rise=1 td=$&final_start targ v(xm.clk_b) val=0.5 rise=25 td=$&final_start
let period_a = final_a/24
let period_b = final_b/24

* scan 8-cycle windows from the enable edge to 8 cycles past the first count;
* the end of the last window off by more than 1% is when the ring settled
let settled_a = t_enable
let settled_b = t_enable
let edge = 1
let window_end = 0
while window_end lt t_first + 8*period_a
  let edge_end = edge + 8
  meas tran start_a when v(xm.clk_a)=0.5 rise=$&edge td=$&t_enable
  meas tran end_a when v(xm.clk_a)=0.5 rise=$&edge_end td=$&t_enable
  if abs((end_a - start_a)/8 - period_a) gt 0.01*period_a
    let settled_a = end_a
  end
  let window_end = end_a
  let edge = edge + 4
end
let edge = 1
let window_end = 0
while window_end lt t_first + 8*period_b
  let edge_end = edge + 8
  meas tran start_b when v(xm.clk_b)=0.5 rise=$&edge td=$&t_enable
  meas tran end_b when v(xm.clk_b)=0.5 rise=$&edge_end td=$&t_enable
  if abs((end_b - start_b)/8 - period_b) gt 0.01*period_b
    let settled_b = end_b
  end
  let window_end = end_b
  let edge = edge + 4
end
let settled_a_us = (settled_a - t_enable)*1e6
let settled_b_us = (settled_b - t_enable)*1e6
echo "settled_a_us = $&settled_a_us"
echo "settled_b_us = $&settled_b_us"
let settled_last = settled_a
if settled_b gt settled_a
  let settled_last = settled_b
end
let settled_lead_us = (t_first - settled_last)*1e6
echo "settled_lead_us = $&settled_lead_us"
wrdata wakeup_trace.txt v(en_source) v(xm.clk_a) v(xm.clk_b) v(busy)
.endc
.end
