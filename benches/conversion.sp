ZARIN-RATIO conversion: one 8-bit conversion of the whole macro
.include macro.inc

.control
* time step control as in span
set xtrtol=7
option reltol=5e-4
save done_late busy code_value i(VDDA)
stop when v(done_late) > 0.5
tran 2n 80u
meas tran t_done when v(done_late)=0.5 rise=1
meas tran t_busy when v(busy)=0.5 rise=1

* read CODE at the stop
let code = v(code_value)[length(time) - 1]
echo "code = $&code"
let done_us = t_done*1e6
echo "done_us = $&done_us"
meas tran idd_avg avg i(VDDA) from=$&t_busy to=$&t_done
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
