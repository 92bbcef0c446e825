ZARIN-RATIO power-down: analog supply current with EN low
.include ../spice/zr_macro.spice
.include sg13g2_stdcell.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* EN held low, RST_N pulsed to reset the control
VEN en_source 0 0
REN en_source en 10k
VRST rst_source 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0 1u 0 1.001u {vdd})
RRST rst_source rst_n 10k
VWIN win_source 0 0
RWIN win_source win 10k

xm vdda vddd 0 en rst_n win busy done code_win code12 code11 code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 zr_macro

.control
save i(VDDA) xm.pd_n
tran 10n 10u
meas tran idd_avg avg i(VDDA) from=5u to=10u
meas tran pd_n_max max v(xm.pd_n) from=5u to=10u
let idd_na = -idd_avg*1e9
echo "idd_na = $&idd_na"
.endc
.end
