* ZARIN-RATIO matched channel pair

.include ../build/netlist/zr_swap.spice
.include ../build/netlist/zr_gm.spice
.include ../build/netlist/zr_vco.spice

.subckt zr_pair VDD VSS PD_N SWAP VPTAT VREF IB_A IB_B OUTP_A OUTN_A OUTP_B OUTN_B

* swap switches
xswap VDD VSS SWAP VPTAT VREF vin_a vin_b zr_swap

* channel A
xgm_a VDD VSS PD_N IB_A vin_a iin_a zr_gm
xvco_a VDD VSS PD_N iin_a OUTP_A OUTN_A zr_vco

* channel B
xgm_b VDD VSS PD_N IB_B vin_b iin_b zr_gm
xvco_b VDD VSS PD_N iin_b OUTP_B OUTN_B zr_vco

.ends zr_pair
