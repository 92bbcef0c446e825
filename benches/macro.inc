* ZARIN-RATIO whole-macro bench circuit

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

* CODE read back as a number on node code_value, which loads no pin
BCODE code_value 0 V = u(v(code0)-{vdd/2}) + 2*u(v(code1)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+ + 8*u(v(code3)-{vdd/2}) + 16*u(v(code4)-{vdd/2}) + 32*u(v(code5)-{vdd/2}) + 64*u(v(code6)-{vdd/2})
+ + 128*u(v(code7)-{vdd/2}) + 256*u(v(code8)-{vdd/2}) + 512*u(v(code9)-{vdd/2})
+ + 1024*u(v(code10)-{vdd/2}) + 2048*u(v(code11)-{vdd/2}) + 4096*u(v(code12)-{vdd/2})
