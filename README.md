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

The figures below come from the clean-clone CI run of commit 03bbb17 (`signoff run` on both
configurations), and those of the channel, supply_shift_corner and gen_model rows from the clean-clone CI
run of commit 4dab81c, which gave the same figures for every other row. Every analog block is simulated as transistors in ngspice, with the control
co-simulated through Verilator where the bench holds the whole macro. The drawn pair (swap switches, both
transconductors and both rings) is simulated from its extracted layout in every bench that holds it, and
the other blocks from their schematics with estimated wire loads. The model rows come from the
real-number model, whose parameters the model bench takes from block runs of the same corner. The limits
are the specification's. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.1 V, -20 C, slow passives) and
ff_hot (ff, 1.3 V, 85 C, fast passives).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| 8-bit codes at -20, 27 and 85 C | rising | 153, 178, 211 | 142, 166, 196 | 166, 195, 229 | span | extracted pair |
| Code span from -20 to 85 C, 8-bit window | at least 45 codes | 58 | 54 | 63 | span | extracted pair |
| Error after a two-point trim at 0 and 70 C, -20 to 85 C, 12-bit window | at most 2.0 C | 0.50 C | 0.69 C | 0.19 C | model | model |
| Model ratio against the transistors' swap-averaged ratio, -20, 0, 27, 70 and 85 C | at most 0.5% | 0.17% | 0.12% | 0.40% | model | model and extracted pair |
| Temperature step of one code, 12-bit window (stretch) | at most 0.1 C | 0.122 C | 0.125 C | 0.111 C | model | model |
| 1-sigma of the untrimmed reading at 27 C, 30 mismatch samples | at most 4 C | 1.74 C | | | spread | extracted pair |
| Average VDDA current over a conversion, 27 C | at most 20 uA | 8.53 uA | | | span | extracted pair |
| Power-down current of the analog blocks, after reset and after EN falls in a window | at most 100 nA | | | 75.5, 77.5 nA | powerdown | extracted pair |
| Enable edge to the first count | at most 20 us | 8.57 us | 11.38 us | 5.71 us | wakeup | extracted pair |
| Lead of ring settling (1%) over the first count | at least 0 us | 3.93 us | 4.35 us | 0.85 us | wakeup | extracted pair |
| Bias start-up, supply ramp and PD_N edge | at most 5 us | 0.26, 1.97 us | 2.23, 2.84 us | 0.40, 0.68 us | startup | schematic |
| Phase margin: transconductors at V_IN 0.18 and 0.31 V, zr_gen core follower | at least 45 deg | 73.8, 74.1, 62.1 | 76.8, 77.1, 66.8 | 70.2, 70.7, 59.0 | loop | schematic |
| Reading shift between 1.1 and 1.3 V at 27 C, whole core | at most 2 C | 0.40 C | 0.37 C | 0.14 C | supply | extracted pair |
| The same at the corner's own temperature (project row; goal 0.5 C) | at most 2.0 C | 0.40 C | 0.30 C | 2.99 C, unmet | supply | extracted pair |
| Reading shift between 1.1 and 1.3 V at 27 C, pair alone | at most 2 C | 0.002 C | 0.017 C | 0.341 C | pair | extracted layout |
| The same at the corner's own temperature (`make corner-temps`, outside CI) | | | 0.164 C | 7.96 C | pair | extracted layout |
| f_PTAT/f_REF at 85 C (project row, kept below 1) | at most 0.92 | 0.824 | 0.766 | 0.895 | span | extracted pair |
| Ring frequency against input from 0.15 to 0.34 V, exponent (project stretch row; goal 0.97) | at least 0.9 | 0.785 | 0.849 | 0.557 | channel | schematic |
| Error after a two-point trim, generator alone through the model with ideal channels (project row) | at most 2.0 C | 1.125 C | 1.000 C | 0.813 C | gen_model | model |
| V_PTAT/V_REF at 85 C through ideal channels (project row) | at most 0.92 | 0.763 | 0.707 | 0.831 | gen_model | model |
| Failed checks of the logic testbench around the model; unknown outputs after reset | 0; 0 | 0; 0 | | | logic | RTL |
| Failed checks of the control's sequence test; of the trim unit against the trim procedure | 0; 0 | 0; 0 | | | rtl, trim_rtl | RTL |
| Worst setup and hold slack, slow and fast libraries, 5% derate; routing and antenna violations | at least 0 ns; 0 | 9.69, 0.112 ns; 0 | | | flow | routed logic |
| Logic VDDD current over an 8-bit conversion at the typical ring rates (project stretch row); leakage at 125 C (printed) | | 10.23 uA; 1.14 uA | | | flow | routed logic, library estimate |
| Analog current plus logic current (project goal) | at most 20 uA | 18.76 uA | | | span, flow | |

The delta-VGS loops of zr_gen never reach a loop gain of 1, and the loop bench prints them as 180 deg.
The drawn pair passes DRC and LVS (160 devices, 12 ports) and carries 946 fF of extracted wiring on
19,946 um2 (`doc/drawn_pair.md`). Four planted faults are caught: a strap across one resistor segment
of channel B (lvs), the bias start-up injector gated from PD_B (bias_startup), the n-well of one
delta-VGS device of zr_gen on VDD (gen_ratio_ceiling, through the model with ideal channels) and the PTAT gate opened from the first
stage of its own synchroniser (logic_bench). The logic's current is the flow's estimate while the
counters run (8.62 uA) and between the halves (20.02 uA), weighted by an 8-bit conversion, the window
over which the span bench averages the analog current. What is not met stands in
`signoff/pending`, which `make test` prints with the reasons, and `doc/datasheet.md` is the user's guide
with the same figures.

## The drawn pair

![zr_pair](doc/zr_pair.png)

The swap switches, both transconductors with their 34-segment rppd row and both rings are drawn by
`layout/zr_pair.tcl`. The matched groups are common-centroid with dummies, and both channels share one
VDDA and one VSS strap. `doc/drawn_pair.md` describes the floorplan, the checks and the locking run.

## CI time

The budget is 180 CPU minutes and 30 minutes on 8 cores, and 100 minutes on 2 cores, measured on a
clean clone with `.ci/run`, which prints its wall and CPU time. The clean-clone run of commit 8289bed
limited to 2 cores (`taskset -c 0,1 bash .ci/run`) took 116 minutes and 222 CPU minutes, 88 of them in
the models configuration's checks. The clean-clone run of commit 4dab81c limited to 2 cores took 155
minutes and 307 CPU minutes, 154 of them in the models configuration's spec check, and ended in SIGNOFF
OPEN for the macro (supply_shift_corner, listed in `signoff/pending`) and SIGNOFF PASS for the pair. It is
over the 2-core budget and over CI's own limit of 120 minutes, and the cause of the rise over the run of
8289bed, which did more simulation, was not found in this work. No 8-core run of this commit was made.

The table gives each bench's CPU time for one run, measured with `/usr/bin/time` around `signoff sim` of
that bench alone, one ngspice process a run, while other simulations shared the 8-core machine, so the
figures can move by about 15%. Every bench that this work added or lengthened names the cut that pays
for it.

| Bench | Runs in CI | CPU minutes a run (corner, commit) | Change in this work, and the cut that pays for it |
|---|---|---|---|
| span | 3 corners | 23.2 (ff_hot, 8289bed) | none |
| spread | tt, 30 samples | 2.5 a sample, 74 in all (tt, 8289bed) | none |
| supply | 3 corners | 4.6 (tt), 11.5 (ss_cold), 7.7 (ff_hot), at cfa8da9 | lengthened by the corner temperature for supply_shift_corner, about 10 minutes over three corners; paid by the wakeup and powerdown cuts |
| wakeup | 3 corners | 2.5 to 2.7 (cb7c3a6), was 6.7 to 7.9 | final periods over 24 cycles instead of 40, and reltol 5e-4 as in span (figures move by at most 0.03 us); saves about 14 minutes |
| powerdown | ff_hot | 4.2 (eb4dc3b), was 10.1 | reltol 5e-4 as in span (currents within 0.01%); saves about 6 minutes |
| channel | 3 corners | 1.3 to 1.5 (bd0dc32) | lengthened by the 0.34 V point and the stage levels, about 0.3 minutes a corner; paid by the powerdown cut |
| model | 3 corners | 16 to 27 (tt, c92760c) | none |
| gen_model | 3 corners | 0.2 (cec6002) | new; the zr_gen fault reruns it in place of the model bench, which saves about 45 minutes |
| pair (zr_pair configuration) | 3 corners | 5.1 (ff_hot, 3c3899a) | none |
| flow | once | 6.9 (3c3899a) | runs once and keeps no cache |
| noise, startup, loop, gen | 3 corners each | 0.15, 0.08, 0.12, 0.03 (ff_hot, 3c3899a) | none |
| conversion, ratio | outside CI | | moved to `sweeps/design.toml`, because no row reads them |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply, 1.1 to 1.3 V |
| VDDD | supply | logic supply, the same rail as VDDA |
| VSS | supply | ground |
| EN | input | high runs the macro; low powers it down after any code being published is loaded |
| RST_N | input | low resets every register, CODE and DONE; required once after power-up |
| WIN | input | window length: low for 8 bits, high for 12 bits |
| CODE[12:0] | output | last completed conversion, held for a whole window |
| CODE_WIN | output | window length of CODE: 0 for 8 bits, 1 for 12 bits |
| DONE | output | toggles at each CODE update |
| BUSY | output | high while a window is open |

Scale CODE by CODE_WIN, not by the WIN pin: a code completed just after WIN changes still belongs to the
old window length.

## Use

The tools of the field must be installed: ngspice 45 with XSPICE and vlnggen, xschem, Magic, Verilator,
Icarus Verilog, a C++ compiler and Python 3 with venv. The IHP SG13G2 PDK must be under `PDK_ROOT`
(default `/opt/pdk`). The project also needs `signoff`, the sign-off command of this workplace, which
judges every figure against the locked limits in `signoff/zarin_ratio.limits.toml` (the macro, kind
models) and `signoff/zr_pair.limits.toml` (the drawn pair, kind analog). Each run ends in a verdict
line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

```
make sim        # one 8-bit conversion of the whole macro at the typical corner, 27 C; prints the code
make test       # builds everything, runs the RTL and Python tests and both sign-off configurations
make gds        # draws the VCO pair into build/gds/zr_pair.gds
make picture    # renders doc/zr_pair.png from the drawn pair
make crossings  # each block's shortest bench at the crossing corners of sweeps/crossings.toml
make locking    # the extracted pair near equal ring frequencies behind a supply resistance
make corner-temps  # the pair bench also at the extreme corners' own temperatures
make words      # the default conversion words, from the ratio bench at tt through trim/trim.py
make flow       # zr_ctrl and zr_trim through the stock OpenROAD flow into build/flow
make plots      # the datasheet's curves from the last sign-off run in build/signoff/zarin_ratio
```

In a co-simulation the control resets on the falling edge of RST_N, so that edge must come after time 0.

`make test` builds the leaf netlists from the xschem schematics in `cells/`, the drawn pair from
`layout/zr_pair.tcl`, the co-simulation library of the control from `rtl/`, and a Python environment
from `requirements.txt` (numpy, scipy, pytest, matplotlib and the klayout module), runs the RTL tests
of the control and the trim unit and the Python tests, then runs `signoff run` on
`signoff/zr_pair.toml` and `signoff/zarin_ratio.toml`. The crossing and locking runs are outside CI, and
their recorded results are in `doc/crossings.md` and `doc/drawn_pair.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics: zr_bias, zr_gen, zr_swap, zr_gm, zr_vco, zr_restore |
| `spice/` | levels above the leaves: zr_pair, zr_analog, and zr_macro with the co-simulated control |
| `layout/` | Magic script of the drawn pair, its EXTBlock fix and its picture script |
| `rtl/` | conversion control zr_ctrl, trim unit zr_trim, the flow top zr_logic and the co-simulation wrapper |
| `model/` | real-number model of zr_analog and the top that runs it with the logic in Icarus |
| `trim/` | two-point trim procedure |
| `flow/` | OpenROAD flow script of the logic, with its config.mk and SDC |
| `benches/` | ngspice testbenches, the loop-gain and model benches, the noise estimate and the conversion words |
| `tests/` | RTL tests, the logic testbench and reset test, Python tests, test cases and the planted faults |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI (crossing corners, locking, the conversion and ratio benches, the candidate ring) |
| `doc/` | datasheet, design review, design failures, the drawn pair, the crossings, the schematic redraw and the plot script |

The conversion words in `benches/conversion_words.inc`, which the spread, supply and pair benches use,
are generated by `make words`: the ratio bench at the typical corner, 0 and 70 C, through the trim
procedure. Run it again after any change to the analog blocks.
