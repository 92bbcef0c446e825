# Leaf schematics

The six leaf cells in `cells/` (zr_swap, zr_gm, zr_vco, zr_bias, zr_restore and zr_gen) are drawn with
wires between device pins. Supplies run along the top and bottom of each sheet and signals flow from left
to right. Every current mirror and differential pair is placed side by side, with the diode-connected
device next to the devices it feeds, so you can follow each bias path and signal path on the sheet.

Net labels are used only on ports and on control nets that cross the sheet (PD, PD_B, PDB, SWAP_N, HOLD,
RUN). The nets that benches probe, or that you need when reading a cell, keep their names through a short
label on the wire.

| Cell | Named internal nets |
|---|---|
| zr_gm | FB, TAIL |
| zr_vco | HOLD, RUN, SINK, T1, T2, T3, T4 |
| zr_gen | VC, X, P1, D1, D2, S1, S2, PB |

The other internal nets are plain wires and take the names that xschem gives them (net1, net2 and so on).
A body that sits on its own source is wired to that source. A body that goes to a rail while its source
does not carries a short flag with the rail's name. The sizing note of each device stands beside it. In
zr_gen the note on the estimated wire loads, once a single note for the group, now stands beside each of
the five capacitors, because each capacitor is drawn on its own net.

## Equivalence with the previous drawings

The redraw changes no device, size or connection. Each cell was netlisted twice with the command of the
Makefile's netlist rule, once from the previous schematic and once from the redrawn one, and the two
netlists were compared with netgen 1.5.321 and the kit's setup file:

```
xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory' \
    -o OUTDIR -N NAME.raw.spice NAME.sch
netgen -batch lvs "old/NAME.spice NAME" "new/NAME.spice NAME" \
    $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl NAME.out
```

The raw netlist gets the same `sed` edit as in the Makefile before netgen reads it. The previous schematics
are those of commit 24829a2, except zr_gen, whose reference is commit ee0dcef. That commit added the
twelfth divider unit of zr_gen while the redraw was under way, and the other five cells are the same in
both commits.

Netgen merges series resistor units and ignores the kit's cparasitic wire loads, so it counts fewer devices
than the netlist holds. Every comparison ended with "Circuits match uniquely." and reported no property
errors.

| Cell | Instances | Netgen devices | Netgen nets | Netgen result |
|---|---|---|---|---|
| zr_swap | 12 | 10 | 8 | Circuits match uniquely |
| zr_gm | 33 | 18 | 13 | Circuits match uniquely |
| zr_vco | 50 | 42 | 20 | Circuits match uniquely |
| zr_bias | 29 | 24 | 19 | Circuits match uniquely |
| zr_restore | 26 | 25 | 18 | Circuits match uniquely |
| zr_gen | 48 | 33 | 20 | Circuits match uniquely |

Netgen accepts the drain and source of a MOS device in either order, so the netlists were also compared
instance by instance. Every instance keeps its place in the netlist, its pin order, its model and its
parameters, and the two netlists of each cell are identical once the internal nets are mapped back to
their old names. Simulations therefore see the same circuit in the same order.

## Viewing the cells

Open a cell with `xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/NAME.sch`. With
xschem 3.4.7, the resistance label of each rppd, and the capacitance label of a cap_cmim sized in
micrometres (w=12u), show the kit's expression instead of a value. These labels are display text only and
do not enter the netlist.
