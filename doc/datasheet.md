# ZARIN-RATIO datasheet

ZARIN-RATIO is an on-die temperature sensor for IHP SG13G2. It converts die temperature to a 13-bit code
by ratiometric frequency conversion. A PTAT voltage (V_PTAT) and a flat reference voltage (V_REF) each
set the current of one of two identical current-starved differential ring VCOs through identical
rppd-degenerated transconductors. The macro counts the ring that carries V_PTAT while the ring that
carries V_REF completes 2^W periods, so the code is 2^W times the ratio of the two ring frequencies.
Resistance, capacitance, swing and transconductance appear in both channels and cancel in the ratio.
Halfway through every window the two voltages swap channels, so the mismatch between the channels
cancels to first order. A trim unit turns the code into a temperature word with two words found by a
two-point trim at 0 and 70 C.

The macro runs from 1.1 to 1.3 V over -20 to 85 C, uses sg13_lv MOS, rppd and cap_cmim, and draws about
8.5 uA from VDDA while it converts.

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

The trim unit (zr_trim, in the logic top zr_logic) adds these ports:

| Port | Direction | Format |
|---|---|---|
| GAIN[15:0] | input | unsigned, 1/32 C per unit of ratio |
| OFFSET[15:0] | input | two's complement, 1/16 C |
| TEMP[15:0] | output | two's complement, 1/16 C |

## Operation

After power-up, pull RST_N low and release it before you raise EN. The control has no defined
power-up state, and from some states (both clock muxes off with their wake enable low) it never starts.
Raise EN to start. The rings start within about 1.3 us (the model bench's wake-up figure at tt), and the
control waits 64 reference periods and one toggle of the PTAT ring before it opens the first window, so
both rings have settled to within 1% of their periods before the first count. A window has two halves
of 2^(W-1) reference periods each. Between them the control swaps the channels and waits 32 reference
periods for them to settle. At the end of the second half CODE is loaded with the PTAT count, CODE_WIN
with the window length, and DONE toggles. The next window starts at once, and CODE holds its value for
the whole of it.

| Window | WIN | Reference periods | Duration at 10 MHz | Code at 27 C, tt |
|---|---|---|---|---|
| 8-bit | 0 | 2 x 128 plus a 32-period gap | about 29 us | about 180 |
| 12-bit | 1 | 2 x 2048 plus a 32-period gap | about 413 us | about 2880 |

WIN is synchronised and latched at each window start. If it changes while a window is open, the window
is abandoned and a new one starts with the new length, so you must scale CODE by CODE_WIN and not by
the WIN pin. The PTAT counter saturates at 8191 instead of wrapping.

Drop EN to power the macro down. A code being published is still loaded, then every analog block is
switched off and the rings stop, so the logic has no clock. CODE and DONE keep the last conversion, and
RST_N clears them.

## Trim

Convert once at each of two known temperatures, 0 and 70 C, with either window. `trim/trim.py` takes the
two codes with their CODE_WIN and gives the gain and offset words:

```
build/venv/bin/python trim/trim.py words --code0 2662 --win0 1 --code70 3270 --win70 1
gain_word = 15091
offset_word = -4904
```

The ratio is r = CODE / 2^W. The procedure fits the line T = G r + O through the two points, rounds
G to 1/32 C and then takes O so that the 0 C point stays exact. The trim unit gives

TEMP = OFFSET + floor((GAIN x CODE + 2^W) / 2^(W+1)),

saturated to 16 bits, which is G r + O in 1/16 C. In the example a 12-bit code of 2880 reads
(15091 x 2880 + 4096) / 8192 = 5305 less 4904, so TEMP = 401, or 25.06 C.

## Results

Every row of the specification, with its limit and the least, typical (tt) and greatest value over the
corners tt, ss_cold and ff_hot. Unless the row says otherwise, the run is the clean-clone CI of commit
03bbb17 (`signoff run signoff/zarin_ratio.toml` and `signoff/zr_pair.toml`). Source says what was
simulated: the real-number model, schematics of the leaves, or the drawn pair from its extracted layout.

| Parameter | Limit | Least | Typical | Greatest | Unit | Source |
|---|---|---|---|---|---|---|
| Code span, -20 to 85 C, 8-bit window | at least 45 | 54 | 58 | 63 | codes | transistors, extracted pair |
| Error after two-point trim at 0 and 70 C, -20 to 85 C, 12-bit window | at most 2.0 | 0.19 | 0.50 | 0.69 | C | model |
| Ratio spread before trim at 27 C, 1-sigma of 30 mismatch samples | at most 4.0 | | 1.74 | | C | transistors, extracted pair |
| Reading shift between 1.1 and 1.3 V at 27 C | at most 2.0 | 0.14 | 0.40 | 0.40 | C | transistors, extracted pair |
| Active VDDA current, 1.2 V, 27 C | at most 20 | | 8.53 | | uA | transistors, extracted pair |
| Power-down current of the analog blocks, fast corner, 85 C | at most 100 | 75.5 | | 77.5 | nA | transistors, extracted pair |
| Logic leakage, slow library at 125 C, beside the power-down row | reported | | 1.14 | | uA | routed logic, library |
| Enable edge to the first valid count | at most 20 | 5.71 | 8.57 | 11.38 | us | transistors, extracted pair |
| Both VCOs settled within 1% before the first count (lead) | at least 0 | 0.85 | 3.93 | 4.35 | us | transistors, extracted pair |
| Bias start-up, supply ramp and enable edge | at most 5 | 0.26 | 1.97 | 2.84 | us | transistors, schematic |
| Phase margin of every feedback loop | at least 45 | 59.0 | 62.1 | 180 | deg | transistors, schematic |
| Model ratio against transistors, -20, 0, 27, 70 and 85 C | at most 0.5 | 0.12 | 0.17 | 0.40 | % | model and extracted pair |
| Resolution, 12-bit window (stretch) | at most 0.1 | 0.111 | 0.122 | 0.125 | C/code | model |
| Ratio f_PTAT/f_REF at 85 C (project row) | at most 0.92 | 0.766 | 0.824 | 0.895 | | transistors, extracted pair |
| Codes rise at -20, 27 and 85 C, every corner | rising | | 153, 178, 211 | | codes | transistors, extracted pair |
| Logic testbench failures; unknown outputs after reset | 0; 0 | | 0; 0 | | | RTL, Icarus |
| Setup and hold slack of the routed logic, slow and fast libraries, 5% derate | at least 0 | | 9.69, 0.112 | | ns | routed logic |
| Routing, DRC and antenna violations of the routed logic | 0 | | 0 | | | routed logic |
| Logic VDDD current over an 8-bit conversion at the typical ring rates | reported | | 10.23 | | uA | routed logic, library estimate |
| Analog plus logic supply current (project goal) | at most 20 | | 18.76 | | uA | span and flow |
| 12-bit reading noise (estimate from .noise) | reported | 0.069 | 0.069 | 0.125 | C rms | transistors, schematic |

The typical supply shift is the greatest at 27 C. The phase margins of 180 deg are the two delta-VGS loops
of zr_gen, whose loop gain never reaches 1. The logic's VDDD current is a flow estimate from the
typical library: 8.62 uA while the counters run, when the control takes one reference edge in 16, and
20.02 uA between the halves and around a publish, when it takes every edge, weighted by an 8-bit
conversion. With the logic leakage of the slow library,
the whole macro in power-down draws about 1.2 uA at 85 C or less, of which the analog blocks draw 78 nA.

## Curves

The model curves come from the model bench (`benches/model.py`) of the CI run of commit 03bbb17, and the
wake-up from the wakeup bench of the same run at tt. `make plots` draws them from `build/signoff/zarin_ratio`.

![Code against temperature](code_vs_temperature.png)

![Error after trim](trim_error.png)

![Ring frequency against transconductor input](ring_frequency.png)

![Wake-up](wakeup.png)

![The drawn pair](zr_pair.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a
reading is an estimate from `.noise` (`benches/noise.sp`, printed only). The current noise of each
transconductor and ring input mirror is integrated with the window's sinc-squared weighting from 10 Hz
to 10 MHz, taking f proportional to I to the power 0.8 and the two channels as uncorrelated. A 12-bit
reading then has about 0.069 C rms of noise at tt and ss_cold and 0.125 C at ff_hot (`signoff sim
signoff/zarin_ratio.toml noise`, one run a corner). Flicker noise dominates. The estimate leaves out the
generator's own noise, the ring's jitter and the noise of its tail devices, which `.noise` of a static
ring cannot show, so treat it as a lower bound.
