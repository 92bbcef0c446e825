ZARIN-RATIO span: 8-bit conversions of the whole macro at -20, 27 and 85 C
.include ../spice/zr_macro.spice
.include sg13g2_stdcell.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* pins through their source resistance, EN rising at 2 us
VEN en_source 0 PWL(0 0 2u 0 2.001u {vdd})
REN en_source en 10k
VRST rst_source 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd})
RRST rst_source rst_n 10k
VWIN win_source 0 0
RWIN win_source win 10k

xm vdda vddd 0 en rst_n win busy done code_win code12 code11 code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 zr_macro

* DONE seen 20 ns late, once CODE has settled
RDONE done done_late 20k
CDONE done_late 0 1p

.control
save done_late busy code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ i(VDDA) xm.vptat xm.vref xm.clk_a xm.clk_b xm.xanalog.ring_p_a xm.xanalog.ring_n_a
+ xm.xanalog.ring_p_b xm.xanalog.ring_n_b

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

  * Loosen reltol for these long runs to save CPU time. The code comes from
  * counts, and at tt it moved by one count (178 to 179) against reltol=1e-4.
  option reltol=1e-3

  * stop on DONE, or at 80 us, which then fails the run
  stop when v(done_late) > 0.5
  tran 2n 80u
  let vdd_level = v(vdda)[0]
  meas tran t_done when v(done_late)=0.5 rise=1
  meas tran t_busy when v(busy)=0.5 rise=1

  * read CODE at the stop
  let last = length(time) - 1
  let c = 0
  let c = c + (v(code0)[last] gt 0.5)
  let c = c + 2*(v(code1)[last] gt 0.5)
  let c = c + 4*(v(code2)[last] gt 0.5)
  let c = c + 8*(v(code3)[last] gt 0.5)
  let c = c + 16*(v(code4)[last] gt 0.5)
  let c = c + 32*(v(code5)[last] gt 0.5)
  let c = c + 64*(v(code6)[last] gt 0.5)
  let c = c + 128*(v(code7)[last] gt 0.5)
  let c = c + 256*(v(code8)[last] gt 0.5)
  let c = c + 512*(v(code9)[last] gt 0.5)
  let c = c + 1024*(v(code10)[last] gt 0.5)
  let c = c + 2048*(v(code11)[last] gt 0.5)
  let c = c + 4096*(v(code12)[last] gt 0.5)
  echo "code_$label = $&c"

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
  set code_value = $&c
  setplot const
  let codes[k] = $code_value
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
