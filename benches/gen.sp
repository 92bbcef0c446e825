zr_gen operating point over temperature, fed by zr_bias
.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_gen.spice
.include sg13g2_stdcell.spice

* supplies, generator on its own source
VDDB VDDB 0 {vdd}
VDDG VDDG 0 {vdd}
VDDL VDDL 0 {vdd}

* PD_N held high through a kit buffer
RSRC VDDL PDIN 10k
XBUF PDN PDIN VDDL 0 sg13g2_buf_1

* bias block, generator inputs sensed
XBIAS VDDB 0 PDN G0 G1 G2 OA OB RA RB zr_bias
VS0 G0 IB0 0
VS1 G1 IB1 0
VS2 G2 IB2 0
XDOA OA OA 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDOB OB OB 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDRA RA RA 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
XDRB RB RB 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* generator under test
XGEN VDDG 0 PDN IB0 IB1 IB2 VPTAT VREF zr_gen

* OTA input gates behind the swap switch
XLP VDDG VPTAT VDDG VDDG sg13_lv_pmos w=2u l=1u ng=1 m=1
XLR VDDG VREF VDDG VDDG sg13_lv_pmos w=2u l=1u ng=1 m=1
XWP VPTAT 0 cparasitic C=5f
XWR VREF 0 cparasitic C=5f

.control
option temp=-20
op
let vptat_m20 = v(vptat)
let vref_m20 = v(vref)
let ratio_m20 = v(vptat)/v(vref)
print vptat_m20 vref_m20 ratio_m20
set vr_m20 = "$&vref_m20"

option temp=27
op
let vptat_27 = v(vptat)
let vref_27 = v(vref)
let ratio_27 = v(vptat)/v(vref)
let idd_ua = 1e6*(-i(vddg) + i(vs0) + i(vs1) + i(vs2))
print vptat_27 vref_27 ratio_27 idd_ua
set vr_27 = "$&vref_27"

option temp=85
op
let vptat_85 = v(vptat)
let vref_85 = v(vref)
let ratio_85 = v(vptat)/v(vref)
print vptat_85 vref_85 ratio_85

* spread of VREF over the three temperatures
let vr = vector(3)
let vr[0] = $vr_m20
let vr[1] = $vr_27
let vr[2] = v(vref)
let vref_drift_mv = 1e3*(vecmax(vr) - vecmin(vr))
print vref_drift_mv
.endc
.end
