* ZARIN-RATIO analog core

.include ../build/netlist/zr_bias.spice
.include ../build/netlist/zr_gen.spice
.include ../build/netlist/zr_restore.spice
.include zr_pair.spice

.subckt zr_analog VDD VSS PD_N SWAP CLK_A CLK_B VPTAT VREF

* bias and generator
xbias VDD VSS PD_N ib_gen0 ib_gen1 ib_gen2 ib_ota_a ib_ota_b ib_rst_a ib_rst_b zr_bias
xgen VDD VSS PD_N ib_gen0 ib_gen1 ib_gen2 VPTAT VREF zr_gen

* channels
xpair VDD VSS PD_N SWAP VPTAT VREF ib_ota_a ib_ota_b ring_p_a ring_n_a ring_p_b ring_n_b zr_pair

* restorers
xrst_a VDD VSS PD_N ib_rst_a ring_p_a ring_n_a CLK_A zr_restore
xrst_b VDD VSS PD_N ib_rst_b ring_p_b ring_n_b CLK_B zr_restore

* routing between blocks
xwire_ptat VPTAT VSS cparasitic C=10f
xwire_ref VREF VSS cparasitic C=10f
xwire_pa ring_p_a VSS cparasitic C=3f
xwire_na ring_n_a VSS cparasitic C=3f
xwire_pb ring_p_b VSS cparasitic C=3f
xwire_nb ring_n_b VSS cparasitic C=3f

.ends zr_analog
