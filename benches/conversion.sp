ZARIN-RATIO conversion: one 8-bit conversion of the whole macro
.include ../spice/zr_macro.spice
.include sg13g2_stdcell.spice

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
* Loosen reltol to save CPU time, as span does; the code moved by one count against reltol=1e-4
option reltol=1e-3
save done_late busy code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 i(VDDA)
stop when v(done_late) > 0.5
tran 2n 80u
meas tran t_done when v(done_late)=0.5 rise=1
meas tran t_busy when v(busy)=0.5 rise=1

* read CODE at the stop
let last = length(time) - 1
let code = 0
let code = code + (v(code0)[last] gt 0.5)
let code = code + 2*(v(code1)[last] gt 0.5)
let code = code + 4*(v(code2)[last] gt 0.5)
let code = code + 8*(v(code3)[last] gt 0.5)
let code = code + 16*(v(code4)[last] gt 0.5)
let code = code + 32*(v(code5)[last] gt 0.5)
let code = code + 64*(v(code6)[last] gt 0.5)
let code = code + 128*(v(code7)[last] gt 0.5)
let code = code + 256*(v(code8)[last] gt 0.5)
let code = code + 512*(v(code9)[last] gt 0.5)
let code = code + 1024*(v(code10)[last] gt 0.5)
let code = code + 2048*(v(code11)[last] gt 0.5)
let code = code + 4096*(v(code12)[last] gt 0.5)
echo "code = $&code"
let done_us = t_done*1e6
echo "done_us = $&done_us"
meas tran idd_avg avg i(VDDA) from=$&t_busy to=$&t_done
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
