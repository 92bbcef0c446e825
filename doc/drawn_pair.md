# Drawn VCO pair

zr_pair holds the swap switches, both transconductors and both ring oscillators. It is drawn by one Magic
script, `layout/zr_pair.tcl`, which places the kit's devices from Magic's sg13g2 generators at computed
coordinates and joins them with straight metal. `make gds` writes `build/gds/zr_pair.gds` and adds the
EXTBlock layer over the rppd bodies, which Magic leaves out. `make picture` renders `doc/zr_pair.png`.

![zr_pair](zr_pair.png)

## Floorplan and matching

The pair is 150.7 um by 132.6 um (19,946 um2 in signoff's LVS figure). Both channels share one VDDA strap
on the right and one VSS strap on the left, both on Metal4, so the coupling between the rings through the
straps is part of the extracted netlist. Every port is labelled on metal in the top cell.

| Group | Arrangement |
|---|---|
| Transconductor resistors | one row of 34 rppd segments (w 0.5 um, l 72 um), a dummy at each end and A B B A eight times between |
| OTA input pairs | each device split in two, A B B A, dummies at the row ends, each pair in its own n-well tied to its tail |
| OTA loads and pass devices | split in two, A B B A with dummies |
| Ring input diodes and tails | input diodes split in two, tails and diodes interleaved A B B A between dummies, common-centroid across two rows |
| Ring pairs and loads | two mirrored halves (stages 1 and 2 above, 4 and 3 below), each stage A B B A with dummy columns, the A/B order alternating from stage to stage |

The ring nodes carry 5.7 to 7.3 fF of wiring each, and matching nodes of rings A and B differ by at most
0.5 fF. The first drawing, with the four stages in one row, carried 11 to 17 fF per node and left the
channels 1.7% apart (see `doc/failures.md`).

## Checks

`signoff run signoff/zr_pair.toml` judges the drawn pair: DRC with the kit's deck, LVS (160 devices and
12 ports), extraction with capacitance only, and the row pair_supply_shift on the extracted netlist. The
planted fault `tests/faults/zr_pair_strap.patch` leaves a Metal1 strap across one resistor segment of
channel B, which LVS must catch.

In the models configuration zr_pair has its layout key, so every bench that holds the pair (span, supply,
spread, wakeup, powerdown) simulates the extracted pair, with the other blocks on their schematics.

## Locking near equal frequency

`make locking` runs the extracted pair at ff_hot (ff, 1.3 V, 85 C) with SWAP held low, V_REF at 0.2777 V
(its value at that corner) and V_PTAT stepped so that the frequency ratio approaches 1. The supply feeds
the pair and both restorers through 0 or 20 Ohm. The ratio is taken over 300 REF periods after 8 us. The
unlocked ratio is estimated from the two lowest points, which follow a power law in V_PTAT with an
exponent of 0.58 (the channel bench gives 0.57 at this corner).

| V_PTAT (V) | Unlocked estimate | Ratio, 0 Ohm | Ratio, 20 Ohm |
|---|---|---|---|
| 0.2309 | (fit point) | 0.90690 | 0.90686 |
| 0.2538 | (fit point) | 0.95813 | 0.95806 |
| 0.2680 | 0.989 | 1.00030 | 1.00031 |
| 0.2728 | 0.999 | 0.99966 | 0.99967 |
| 0.2753 | 1.004 | 1.00003 | 1.00005 |
| 0.2777 | 1.009 | 1.00031 | 1.00039 |

The rings lock when their unlocked ratio lies within at least 1.1% below and 0.9% above 1, and the supply
resistance makes no difference, so the coupling runs inside the pair or through the shared bias, not
through the supply. At 0.958 they run free. The project row ratio_ceiling holds the ratio at 85 C to 0.92
at every corner, which keeps the rings about 8% apart, seven times the lock range seen here. The run was
made at commit 4b27392 of the layout with `make locking`'s settings (12 runs, about 8 CPU minutes each).
