# ZARIN-RATIO

ZARIN-RATIO is an on-die temperature-to-digital hard macro for IHP SG13G2. It converts die temperature
to a 13-bit code by ratiometric frequency conversion. A subthreshold-MOS PTAT voltage and a divided MOS
reference voltage each set the current of one of two identical current-starved differential ring VCOs,
through identical rppd-degenerated transconductors. The reference counter counts 2^W periods of the ring
that carries V_REF, and the PTAT counter counts the other ring over the same time, so the code is
2^W x V_PTAT / V_REF. Resistance, capacitance, swing and transconductance appear in both channels and
cancel in the ratio. Halfway through every window the two voltages swap channels, so the mismatch
between the channels cancels to first order as well.

The macro runs from 1.1 to 1.3 V over -20 to 85 C, uses sg13_lv MOS, rppd and cap_cmim, and has a
power-down pin and a defined wake-up.

```
 EN, RST_N, WIN ------------------------------------------------------------------+
                                                                                   v
 +---------+ IB  +---------+ VPTAT +------+ VA +--------+ IA +--------+ +----------+ CLK_A +---------+
 | zr_bias |---->| zr_gen  |------>| zr_  |--->| zr_gm A|--->|zr_vco A|>|zr_restore|------>|         | CODE[12:0]
 | beta    |     | PTAT +  | VREF  | swap | VB | zr_gm B| IB |zr_vco B|>|zr_restore|------>| zr_ctrl | CODE_WIN
 | multipl.|---------------------------+------+----+--------+----+--------+ +----------+ CLK_B |  (SV)   | DONE, BUSY
 +---------+                        +----------- zr_pair ----------------+                     +---------+
      ^                                  ^ SWAP                                                   | ANA_EN, SWAP
      +------------ PD_N to every analog block <--------------------------------------------------+
```

## Results

Every figure below comes from transistor-level ngspice runs of the schematic netlists (with estimated
wire loads and no layout yet), made by `signoff run signoff/zarin_ratio.toml` on the benches named, with
the control co-simulated through Verilator where the bench holds the whole macro. The limits are the
specification's. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.1 V, -20 C) and ff_hot (ff, 1.3 V, 85 C);
the span bench sweeps -20, 27 and 85 C at each corner's process and supply.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| 8-bit codes at -20, 27 and 85 C | rising | 163, 190, 222 | 152, 176, 208 | 179, 206, 240 | span | schematic |
| Code span from -20 to 85 C, 8-bit window | at least 45 codes | 59 | 56 | 61 | span | schematic |
| 1-sigma of the untrimmed reading at 27 C, 30 mismatch samples | at most 4 C | 2.17 C | | | spread | schematic |
| Average VDDA current over a conversion, 27 C | at most 20 uA | 8.74 uA | | | span | schematic |
| Power-down current of the analog blocks | at most 100 nA | | | 71.4 nA | powerdown | schematic |
| Enable edge to the first count | at most 20 us | 8.70 us | 11.41 us | 5.51 us | wakeup | schematic |
| Lead of ring settling (1%) over the first count | at least 0 us | 4.18 us | 4.07 us | 1.65 us | wakeup | schematic |
| Bias start-up, supply ramp and PD_N edge | at most 5 us | 0.55, 2.15 us | 2.47, 3.09 us | 0.45, 0.84 us | startup | schematic |
| Phase margin of the transconductor loop, V_IN 0.18 and 0.31 V | at least 45 deg | 75.0, 75.4 | 77.8, 78.1 | 71.6, 72.1 | loop | schematic |
| Reading shift between 1.1 and 1.3 V at 27 C | at most 2 C | 0.39 C | 0.58 C | 0.04 C | supply | schematic |
| The same at the corner's own temperature (printed only) | | 0.39 C | 0.62 C | 1.84 C | supply | schematic |
| f_PTAT/f_REF at 85 C (project row, kept below 1) | at most 0.92 | 0.867 | 0.813 | 0.938 (missed) | span | schematic |

The rows of the specification that are not built or not met yet stand in `signoff/pending`, which
`make test` prints with their reasons.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.1 to 1.3 V |
| VDDD | supply | logic supply, the same rail as VDDA |
| VSS | supply | ground |
| EN | input | high runs the macro; low powers it down after any code being published is loaded |
| RST_N | input | low resets every register, CODE and DONE |
| WIN | input | window length: low for 8 bits, high for 12 bits |
| CODE[12:0] | output | last completed conversion, held for a whole window |
| CODE_WIN | output | window length of CODE: 0 for 8 bits, 1 for 12 bits |
| DONE | output | toggles at each CODE update |
| BUSY | output | high while a window is open |

Scale CODE by CODE_WIN, not by the WIN pin: a code completed just after WIN changes still belongs to the
old window length.

## Use

The tools of the field must be installed: ngspice 45 with XSPICE and vlnggen, xschem, Verilator,
Icarus Verilog, a C++ compiler and Python 3 with venv. The IHP SG13G2 PDK must be under `PDK_ROOT`
(default `/opt/pdk`). The project also needs `signoff`, the sign-off command of this workplace, which
judges every figure against the locked limits in `signoff/zarin_ratio.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

Two commands do all the set-up:

```
make sim     # one 8-bit conversion of the whole macro at the typical corner, 27 C; prints the code
make test    # builds everything, runs the RTL and Python tests and the whole sign-off, prints signoff/pending
```

`make test` builds the leaf netlists from the xschem schematics in `cells/`, the co-simulation library
of the control from `rtl/`, and a Python environment from `requirements.txt`, then runs
`signoff run signoff/zarin_ratio.toml`. A whole run takes about 45 minutes on 8 cores, and `make sim`
about 7 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics: zr_bias, zr_gen, zr_swap, zr_gm, zr_vco, zr_restore |
| `spice/` | levels above the leaves: zr_pair, zr_analog, and zr_macro with the co-simulated control |
| `rtl/` | conversion control zr_ctrl and its co-simulation wrapper |
| `benches/` | ngspice testbenches, the conversion words they use and their generator |
| `tests/` | RTL test of the control and Python tests |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design failures |

The conversion words in `benches/conversion_words.inc` are generated by `benches/conversion_words.py`
from the ratio bench at the typical corner, 0 and 70 C. Run it again after any change to the analog
blocks.
