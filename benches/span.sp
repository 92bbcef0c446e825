ZARIN-RATIO span: 8-bit conversions of the whole macro at -20, 27 and 85 C
.include macro.inc

.control
* XSPICE lowers trtol from 7 to 1 for the whole circuit once it holds an A device, which
* triples the run time. Restore 7 and tighten reltol below instead, which left every
* code at the three corners as it was with trtol 1.
set xtrtol=7

let temps = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 85
let codes = vector(3)
let k = 0

foreach label m20 27 85
  let t = temps[k]
  echo "span: conversion at $&t C"
  destroy all
  delete all
  reset
  option temp=$&t

  * name the saved nodes again, since delete all drops them with the stop
  save done_late busy code_value i(VDDA) xm.vptat xm.vref xm.clk_a xm.clk_b xm.xanalog.ring_p_a
  + xm.xanalog.ring_n_a xm.xanalog.ring_p_b xm.xanalog.ring_n_b

  * With trtol 7 alone, reltol=1e-3 moved the code at ss_cold, -20 C by one count
  option reltol=5e-4

  * stop on DONE, or at 80 us, which then fails the run
  stop when v(done_late) > 0.5
  tran 2n 80u
  meas tran t_done when v(done_late)=0.5 rise=1
  meas tran t_busy when v(busy)=0.5 rise=1

  * read CODE at the stop
  let code = v(code_value)[length(time) - 1]
  echo "code_$label = $&code"

  * generator outputs during the window
  meas tran vptat_$label avg v(xm.vptat) from=$&t_busy to=$&t_done
  meas tran vref_$label avg v(xm.vref) from=$&t_busy to=$&t_done

  * restorer levels during the window
  meas tran clk_a_low_$label min v(xm.clk_a) from=$&t_busy to=$&t_done
  meas tran clk_a_high_$label max v(xm.clk_a) from=$&t_busy to=$&t_done
  meas tran clk_b_low_$label min v(xm.clk_b) from=$&t_busy to=$&t_done
  meas tran clk_b_high_$label max v(xm.clk_b) from=$&t_busy to=$&t_done

  * restored edges against ring edges, 100 periods from the window start
  meas tran ring_a_1 when v(xm.xanalog.ring_p_a)=v(xm.xanalog.ring_n_a) rise=1 td=$&t_busy
  meas tran ring_a_101 when v(xm.xanalog.ring_p_a)=v(xm.xanalog.ring_n_a) rise=101 td=$&t_busy
  meas tran clk_a_101 when v(xm.clk_a)=0.5 rise=101 td=$&ring_a_1
  meas tran ring_b_1 when v(xm.xanalog.ring_p_b)=v(xm.xanalog.ring_n_b) rise=1 td=$&t_busy
  meas tran ring_b_101 when v(xm.xanalog.ring_p_b)=v(xm.xanalog.ring_n_b) rise=101 td=$&t_busy
  meas tran clk_b_101 when v(xm.clk_b)=0.5 rise=101 td=$&ring_b_1
  let lag_a = (clk_a_101 - ring_a_101)/((ring_a_101 - ring_a_1)/100)
  let lag_b = (clk_b_101 - ring_b_101)/((ring_b_101 - ring_b_1)/100)
  let edges = (lag_a ge 0) and (lag_a lt 0.5) and (lag_b ge 0) and (lag_b lt 0.5)
  echo "edges_agree_$label = $&edges"

  * supply current over the conversion at 27 C
  if k = 1
    meas tran idd_avg avg i(VDDA) from=$&t_busy to=$&t_done
    let idd = -idd_avg*1e6
    echo "idd_ua = $&idd"
  end

  * keep the code where the next run cannot destroy it
  set code_number = $&code
  setplot const
  let codes[k] = $code_number
  let k = k + 1
end

let rising = (codes[1] gt codes[0]) and (codes[2] gt codes[1])
let code_span = codes[2] - codes[0]
let ratio_85 = codes[2]/256
echo "rising = $&rising"
echo "code_span = $&code_span"
echo "ratio_85 = $&ratio_85"
.endc
.end
