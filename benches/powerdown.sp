ZARIN-RATIO power-down: analog supply current with EN low, after a reset and after a conversion
.include macro.inc

.control
* keep the default truncation-error control, which XSPICE would lower to 1
set xtrtol=7
save i(VDDA) xm.pd_n busy xm.swap xm.clk_b

* Use the span bench's reltol of 5e-4, which runs 2.5 times faster than 1e-4 and gave both
* currents within 0.01% at ff_hot. Only the time at which EN drops moves with the ring periods.
option reltol=5e-4

* EN low after the reset until 10 us, then high until the control swaps the channels
let supply = @VDDA[dc]
let half = supply/2
alter @VEN[pwl] = [ 0 0 10u 0 10.001u $&supply ]
stop when v(xm.swap) > $&half
tran 10n 80u

* case 1: reset with EN never raised
echo "powerdown: case 1, after a reset with EN low"
meas tran idd_reset avg i(VDDA) from=5u to=10u
meas tran pd_n_max max v(xm.pd_n) from=5u to=10u
let idd_na = -idd_reset*1e9
echo "idd_na = $&idd_na"

* Drop EN in the middle of the window, 16 REF periods into the swap gap. Channel B
* carried V_REF before the swap, so its last periods give the REF period.
meas tran t_swap when v(xm.swap)=$&half rise=1
let lookback = t_swap - 1.5e-6
meas tran ref_periods trig v(xm.clk_b) val=0.5 rise=1 td=$&lookback targ v(xm.clk_b) val=0.5 rise=3 td=$&lookback
let t_fall = t_swap + 8*ref_periods
let t_fall_end = t_fall + 1e-9
let t_settled = t_fall + 5e-6
let t_end = t_fall + 10e-6
alter @VEN[pwl] = [ 0 0 10u 0 10.001u $&supply $&t_fall $&supply $&t_fall_end 0 ]
delete all
stop when time > $&t_end
resume

* case 2: EN dropped in a conversion window
* The current still falls by about 1 nA after this window, so the reading is slightly high.
echo "powerdown: case 2, EN dropped in the swap gap of a window"
meas tran busy_at_fall find v(busy) at=$&t_fall
if busy_at_fall lt half
  echo "Error: EN did not fall inside a conversion window"
end
if time[length(time) - 1] lt t_end
  echo "Error: the run ended before the power-down current was measured"
end
meas tran idd_window avg i(VDDA) from=$&t_settled to=$&t_end
meas tran pd_n_after max v(xm.pd_n) from=$&t_settled to=$&t_end
let idd_na = -idd_window*1e9
echo "idd_na = $&idd_na"
.endc
.end
