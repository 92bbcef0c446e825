# Design failures

Each entry is a failure met while designing ZARIN-RATIO, with its cause and the fix that the design now
carries. Attempts at a limit that is still missed are recorded under the row's name at the end.

## zr_bias

- **Slow start-up.** The first cut settled in 3.8 to 4.5 us at tt. About 1 pF of PMOS gate on the
  mirror line (outputs of L 4 um) and a 16u/2u M2 made the loop slow. The outputs now use L 2 um PMOS and
  the core L 1 um NMOS, which settles within 3.1 us at ss_cold.
- **Costly start-up pull-up.** One 0.15/100 um PMOS with its gate at the rail still passed 39 nA at tt.
  Two in series pass about 25 nA.
- **Power-down leakage of 66 nA at ff_hot.** Off sg13_lv_nmos of L 0.5 um or more leak about 5 nA each
  at 85 C, 1.3 V (M2 with its drain at VDD, a precharged KICK pull-down, the PD_N inverter). KICK is now
  clamped low instead of precharged, PMOS switches are in series with M2 and with the injector, and the
  PD_N inverter NMOS is L 0.13 um. The block now draws 5.5 nA.

## zr_gen

- **Supply sensitivity.** Separate tail and sink mirrors moved the ratio 2.2% between 1.1 and 1.3 V,
  because the weak-inversion bias mirror changed its current by 3.6% per 0.1 V. The current ratio of
  each delta-VGS pair now comes from a local NMOS mirror, and the bias mirror is cascoded (-0.12%).
- **Starved core.** A core follower that fed the divider directly carried the supply current less the
  divider current, close to zero at low bias. A flipped voltage follower now fixes the core current.
- **Slow settling.** 6 to 7 us even with ideal bias: the PTAT nodes overshot and discharged through 37 nA
  into about 2.5 pF of gate. The pair length went from 4 um to 2 um and the filters from 0.49 pF to
  0.22 pF.
- **Oscillation near 1 MHz** with the core device at 4u/9u, whose gate-source capacitance coupled the core
  back to V_PTAT. The core device went back to about 9 um2 and C3 was added on node X.
- **Zero slope lost with the real bias.** The PTAT-like current of zr_bias pushed V_REF up 11.7 mV over
  temperature. The core device's W/L went from 0.44 to 1.78, the core fell to about 0.525 V, and the
  divider tap moved from 1/2 to 6/11 to keep the ratio at 85 C under 0.92 at ff_hot.

## zr_gm and zr_vco

- **Ring frequency not proportional to current.** f/IIN fell about 24% from 0.3 to 0.55 uA with small
  strong-inversion loads and nonlinear device capacitance. Weak-inversion loads, cross-coupled at half
  the diode width, and linear cap_cmim loads brought it to about 3% at tt.
- **Wake pulse too short.** The first HOLD pulse lasted 0.1 us. A stack of two 50 um long NMOS onto
  216 fF gives about 0.9 us.
- **Undefined hold state.** Holding only one node low left stage 1 fighting it. Tail 1 is now steered
  into the opposite node while HOLD is high.
- **OTA offset of 2.3 mV at ff_hot** from about 4 nA of off-leakage in the 0.15u/0.5u power-down clamps on
  internal nodes. The first-stage clamp was removed and the rest lengthened (pass-gate clamp L 2 um).
- **Power-down current of 59 nA at ff_hot** in zr_vco: pass-device off-leakage (34 nA), inverter
  leakage and gate tunnelling in switches that stay on. The pass device is now 0.6u/2u, the inverters
  4 um long, and the HOLD scheme needs no extra inverter (9.4 nA).
- **Pass gate out of reach.** A five-transistor OTA could not lift the pass gate to the 0.85 V it needs at
  ss_cold, so a second gain stage was added.
- **Channel gain mismatch of about 25%.** The first ring loads (diode 4u/0.13u with a cross-coupled
  2u/0.13u device) ran in weak inversion, where the split of current between diode and cross-coupled
  device follows their VT difference exponentially, and L 0.13 um adds a length mismatch that a wider
  device does not reduce. The counters take the arithmetic mean of the two swap states, so the residual
  x (g + 1/g)/2 gave a spread of 23 C at tt (spread bench, 30 samples). With one device group mismatched at
  a time (two rings, 20 seeds) the cross-coupled loads gave 21% and the diode loads 17.6%. The loads are
  now 3u/1.5u and 1.7u/1.5u, the mirror 2u/8u, and the 20 fF cap_cmim per node are gone because the load
  gates set the frequency. The gain mismatch fell to 1.7% and the spread to 2.18 C.
- **A ring that stopped switching its restorer.** In mismatch sample 18 the load mismatch left channel B
  with a 30 mV differential offset, so its restorer stopped toggling until the swap, and the period
  measure silently took the swapped state. Matched loads removed the offset (g = 1.02 in that sample).
- **Rings that sit still.** Wide long loads (W/L of 8 to 16) pulled the levels to about 0.1 V and stopped
  the ring at tt or ff_hot. The loads keep a W/L of about 2.

## zr_pair layout

- **Rings 1.5 times slower than on the schematic.** The first drawing put the four stages of each ring in
  one row and ran the stage-to-stage wires on long Metal3 tracks across the block, which left 11 to 17 fF
  on every ring node against the 2 fF that the schematic estimated. The ring is now drawn in two mirrored
  halves (stages 1 and 2 above, 4 and 3 below), each stage's pair and loads share one Metal2 spine, and
  every hand-over is short. The nodes carry 5.7 to 7.3 fF and the REF period fell by 18%.
- **Channels 8% apart.** The first track order gave ring B more wiring than ring A. Alternating the A/B
  order from stage to stage brought the difference to 1.7%, and the balanced halves to 0.9% (pair bench,
  tt). The swap removes the first-order effect of the rest.
- **Coupled mirror lines.** The two ring mirror lines ran side by side with 45 fF between them. They now
  share 4 fF.
- **Pair bench at the wrong temperature.** The row on the drawn pair is taken at 27 C, but the first bench
  ran at each corner's temperature, which put 7.95 C of shift at ff_hot (85 C) against the row. A bench
  that sets 27 C alone is refused, because the deck then never runs at the corner's temperature. The
  bench now runs at 27 C for the row and at the corner's temperature for a printed figure, as the supply
  bench does.
- **Pair bench without a second measurement.** The bench sized its run from the slower ring before the
  swap, but on the extracted pair channel B runs slower after the swap, so its last period fell past the
  stop. The run now leaves room for 30 periods of the slower ring after the swap.

## zr_restore

- **Power-down leakage of 13 nA at ff_hot** from the same NMOS leakage in the tail reference and the
  turnaround, plus L 0.13 um PMOS. PMOS series switches of L 0.5 um and an output PMOS of L 0.3 um bring
  it to 4.3 nA.
- **Duty cycle drifting to 60 to 70%.** Large-L mirror gates (20 fF or more at 50 nA) slowed the pull-up
  path. The mirrors are now L 0.3 um.
- **Supply current over its budget.** 1.6 uA at tt against 0.75 uA, mostly crowbar current in the first
  inverter on the ring's slow edges. Smaller mirrors and half the tail current brought it to 1.07 uA,
  still over the block budget (the macro total stays within its row).
- **Still over its budget.** With an ideal 0.5 uA ring current (about 11 MHz) one restorer draws 0.99 uA
  at tt, 2.46 uA at ff_hot and 0.53 uA at ss_cold. About 0.4 uA is static in four branches of 0.05 to
  0.1 uA, the rest is crowbar current while the output stage slews its node at about 0.1 uA. A first
  inverter of 0.15u/1u devices drew 0.85 uA at tt but gave a 0.68 duty cycle at ff_hot, and halving the
  output-stage mirrors drew 1.22 uA, because slower edges cost more crowbar current than they save.
  Further attempts on copies of the cell (restorer bench with ideal ring currents of 5 to 17 MHz) moved
  the cost out of the first inverter. Cross-coupled input loads with the old output stage drew 0.83 uA
  with a 0.68 duty cycle at 17.6 MHz. Splitting the output drive into two gate nodes, each fed by a strong
  and a weak mirror so that the output device that turns off moves first, drew 0.39 to 0.44 uA but missed
  edges at ss_cold, stuck at x_fs_cold with 0.15 um mirrors, or reached a 0.70 duty cycle at x_sf_cold.
  The best variant (a copy of DB releasing the pull-up reference, an NMOS footer) draws 0.448 uA at tt
  and meets levels, edges and a 0.44 to 0.62 duty cycle at the three corners, with 2.8 nA in power-down
  at ff_hot. It misses the duty cycle at x_ff_hot_wcs (0.65 at 9 MHz) and x_ff_hot_low (0.73 and one
  missed edge at 8 MHz), at the lowest ring current, and it was never run in the whole-macro benches, so
  the cell is unchanged.

## Control and benches

- **Reset never applied in the RTL test.** An asynchronous reset held low from time zero gives no edge,
  so the registers stayed unknown. The test now starts with RST_N high and pulls it low.
- **Temperature lost between runs.** ngspice's `reset` restores the deck's `.temp`, so a temperature set
  before it was ignored and the ratio bench returned identical periods at 0 and 70 C. The benches now set
  the temperature after `reset`.
- **Loop variable named temp.** A `foreach temp` loop collides with ngspice's own `temp` option. The
  benches use `celsius`.
- **Co-simulation library not built.** vlnggen names its library after the first `.v` file, and builds
  nothing when it gets only `.sv` files. The Makefile copies the wrapper under a `.v` name in `build/`.
- **Words run without the sign-off options.** The conversion-word generator wrote its own model header
  without `method=gear reltol=1e-4`, and the ratio run at 70 C stopped with 'timestep too small' on the
  PD_N buffer input. The generator now writes the same options as the sign-off configuration.
- **Supply bench timed out at ff_hot.** Four runs of 25 us at 15 MHz rings took more than the
  bench's 20 minutes. The swap now comes at 12.5 us, each state is measured over 20 cycles, the run ends
  at 19 us, and the bench has 40 minutes.
- **Spread samples without a figure.** On the extracted pair, 2 of 30 spread samples lost their last
  period measurement, because the run was sized from the slower ring before the swap with only two
  periods to spare, and with mismatch the other channel ran slower after it. Spread now leaves 8 periods
  and supply 7 periods of room.
- **Swap before the sizing stop.** The spread and supply benches size their run from the first periods
  after a stop at 1.5 us. At ff_hot, 1.3 V, 85 C the rings run at about 12.7 MHz and the planned swap
  (1.43 us) fell before the stop, so the swap came at 1.5 us while the second window was still timed from
  the planned swap, after about 7 periods of settling instead of 8. A swap due before the stop now moves
  to the stop. The reading at ff_hot, 1.3 V, 85 C went from 118.88 to 118.32 C and shift_corner_c from
  3.55 to 2.99 C (`signoff sim` of supply at ff_hot). The other supply runs and the spread runs at tt swap
  after 2 us and are unchanged.
- **CI reported no CPU time.** `.ci/run` piped the shell's `times` into `tail`, which runs it in a subshell
  with no children, so it printed 0.0 minutes. It now writes `times` to a file from the script's own shell.
- **Ring ports in reverse.** d_cosim packs the first node of a vector into its most significant bit, so
  the control's outputs came out reversed until the macro listed both vectors MSB first.

## Real-number model

The first model bench took its channel table from one schematic channel (zr_gm into zr_vco, with its
restorer). The model's ratio then ran 0.30 to 0.60% above the swap-averaged ratio of zr_analog at every
check temperature (ratio_error_pct 0.598 at tt, limit 0.5). The generator was not the cause: the core's
V_PTAT and V_REF, averaged while the rings ran, were within 0.05 mV of the generator alone. The rings were.
The extracted rings run 14% slower than the schematic channel (7.13 against 8.26 MHz at V_PTAT, 27 C), and
the wiring capacitance changes the shape of f(V) as well as its scale, so the schematic channel's ratio at
the same two inputs (0.7062) lies 0.36% above the drawn pair's (0.7037). The table now comes from the
drawn pair itself, both rings at once, and the difference fell to 0.06% at tt.

Two effects of the simulator set how the bench measures:
- A ring's period depends on the transient time step. One channel at 0.15 V, tt, gave 151.40, 149.83,
  148.13 and 147.78 ns with steps of 10, 5, 2 and 1 ns. The table runs and the check runs therefore use
  one step, so the model is compared with transistors simulated the same way. The span bench keeps its
  2 ns step, and the spread and supply benches take ratios, in which this error largely cancels.
- The tolerances matter as much. With reltol 5e-4 in place of 1e-4 (10 ns step, ff_hot) the drawn
  pair's rings ran 1.6 to 2.8% slower in the table runs, and the core's ratio at 70 and 85 C moved by
  0.4%, while the table's ratio moved less, so the model missed the core by 0.69%. Looser settings do not
  cancel between the table and the check, because the core also holds the generator and the kit's
  buffers. The model bench keeps reltol 1e-4 and a 5 ns step.
- The two rings of the pair pull each other's periods by about 1.5% from cycle to cycle at their beat
  rate. A period taken as the span between two edges over 8 to 12 cycles then scatters by 0.1 to 0.2%.
  The model bench fits a straight line through every rise time in a window instead, and the spread bench
  (12 periods a swap state, shortened from 30 for CI time) keeps the span, where the scatter is small
  against the mismatch it measures.
- A cheaper table missed by more. One input at the middle of V_REF's range in place of two around it,
  and runs sized after 0.9 us in place of 1.5 us, which cut the ff_hot runs from 1.5 to about 1.15 us,
  moved model_agreement from 0.377 to 0.458% at ff_hot and from 0.17 to 0.32% at tt (`signoff sim
  signoff/zarin_ratio.toml model`, all three corners). Refitting the rise times of one table deck at
  ff_hot, 85 C, over 8 edges in place of 9 moved single periods by up to 0.23% against a fit
  over 15 to 19 edges, where the bench's own window stays within 0.09%. The model bench keeps its
  table, and runs its 15 decks at once instead (a corner in 2.7 minutes on 8 cores, 16 CPU minutes).

The generator-alone bench (gen_model) was meant to take the zr_gen fault over from the model bench. It
runs zr_gen's curves through the model with both channels at 40 MHz/V, so the code follows V_PTAT/V_REF
exactly, and costs about 11 CPU seconds a corner. It does not catch the fault. `signoff sim
signoff/zarin_ratio.toml gen_model` at each corner, commit 5c59a0c, clean and on a copy with the fault
applied, gave:

| Corner | gen_trim_error, clean | With the zr_gen fault |
|---|---|---|
| tt | 1.125 C | 1.3125 C |
| ss_cold | 1.000 C | 1.0625 C |
| ff_hot | 0.8125 C | 1.125 C |

The fault raises V_PTAT by about 0.12 V and V_REF by about 0.07 V and bends neither much, so their ratio
stays close to a straight line in temperature, and a channel proportional to its input passes only that
ratio. The model bench reads 3.44 C at ff_hot with the fault because its channels are not proportional,
and the raised inputs (0.29 to 0.37 V at ff_hot, against 0.17 to 0.28 V clean) sit on another part of
the drawn pair's f(V). A pure power law with the channel's exponents (0.55 to 0.85) applied to the fitted
quadratics gives only 0.4 to 0.8 C with the fault, so the term most likely lies in how f(V) departs from
a power law at the raised inputs. No table run of the faulted pair confirmed that step.

What the fault does change is the ratio itself. Through ideal channels the code at 85 C reads
V_PTAT/V_REF = 0.9465 at tt, 1.0332 at ff_hot and 0.8684 at ss_cold with the fault (`signoff sim` of
gen_model on a patched copy of commit c92760c), against 0.7634 clean at tt. A channel proportional to its
input passes that ratio to the rings, so the generator must hold it under the ring ratio's ceiling of 0.92
on its own. The bench prints it as ratio_85, the project row gen_ratio_ceiling holds it at 0.92 or less,
and the fault is aimed there. gen_trim_error stays as the generator's own share of the trim error.

## Attempts at missed limits

### ratio_spread (1-sigma of the untrimmed reading at 27 C, at most 4 C)

| Attempt | Change | Result (spread bench, tt, 30 samples unless stated) |
|---|---|---|
| 1 | first-cut ring, loads 4u/0.13u and 2u/0.13u | 23.0 C (unswapped 76 C) |
| 2 | loads 4u/0.5u (two rings, 20 seeds) | gain mismatch 9.9%, f/VIN error 7.7% |
| 3 | loads 3u/0.4u (two rings) | gain mismatch 3.9%, f 16 MHz, 25 MHz at ff_hot |
| 4 | loads 4u/1u without cap_cmim (two rings) | gain mismatch 3.7%, no oscillation at ff_hot |
| 5 | loads 3u/1.5u and 1.7u/1.5u, mirror 2u/8u, no cap_cmim | 2.18 C (unswapped 6.53 C), met |

The price of attempt 5 is linearity: f is now close to I^0.8 (f/VIN at 0.18 V is 12.7% above its value
at 0.30 V at tt, 27% at ff_hot), which the two-point trim must absorb.

### ratio_ceiling (project row: f_PTAT/f_REF at 85 C at most 0.92, so the rings never lock)

| Attempt | Change | Result (span bench) |
|---|---|---|
| 1 | zr_gen divider tapped at 6/11 of the core, ring f close to I^0.8 | 0.867 tt, 0.8125 ss_cold, 0.9375 ff_hot: missed at ff_hot |
| 2 | zr_gen divider of 12 units tapped at 7/12 (V_REF 6.9% higher), after the channel analysis below | 0.895 at ff_hot (codes 168, 195, 229), 0.770 at ss_cold (143, 165, 197), on the extracted pair: met |

The channel bench (one zr_gm into one zr_vco with its restorer) shows where the hot term comes from. The
transconductor is exact: the ring current is V_IN/R within 0.01% from 0.15 to 0.30 V at ff_hot, 85 C
(R = 534.5 kOhm), so no leakage or offset enters the channel. The ring is not linear. Its frequency
follows the current to a power of 0.85 at ss_cold (-20 C), 0.80 at tt (27 C), 0.75 at ff (27 C) and
0.57 at ff_hot (85 C). The swing of each stage runs from the diode load's VGS at the tail current down to
a level that the cross-coupled device pins near ground, so f follows I/VGS(I). At ff_hot, 85 C that VGS
is only 0.09 to 0.14 V, and its rise of n UT ln(I) over the input range is a large part of it. Longer
loads (W/L of 1 to 0.25 at L 3 to 6 um, ideal current drive) lowered the power further (0.49 at W/L 1),
because the added gate capacitance and the same small VGS remain. A channel whose frequency follows its
input needs a swing that does not follow the load's VGS (a clamped or replica-biased load), which is a new
ring topology with its own spread and wake-up work. Attempt 2 therefore lowers the ratio with the
divider. The channel tables predicted 0.897 at ff_hot, 85 C, with the 8-bit span at ss_cold falling from
about 56 to 54 codes and the ratio at 27 C staying at 0.65 or more at every corner.

### Channel linearity (project goal: f against transconductor input to a power of at least 0.97 from 0.15 to 0.34 V at every corner and crossing)

The present ring reaches 0.785 at tt, 0.849 at ss_cold and 0.557 at ff_hot, and 0.537 at its worst crossing (channel bench, commit bd0dc32). The channel document holds its tables.

| Attempt | Change | Result |
|---|---|---|
| 1 | NMOS loads in triode (0.15u/20u), load gate held by a replica half stage at a quarter of the tail current, ideal amplifier | 0.758 tt, 0.841 ss_cold |
| 2 | NMOS current sinks of half the tail current in place of the loads (zr_vco_ramp) | 0.868 tt, 1.090 ss_cold, 0.672 ff_hot |
| 3 | attempt 2 with 4u/2u sinks and a PMOS clamp on every node, clamp gate held by a replica clamp at half the tail current, ideal current and ideal amplifier | 0.950 tt, 0.962 ss_cold, 0.824 ff_hot (clamp at 0.45 V), 0.884 ff_hot (clamp at 0.30 V) |

Attempt 2 ran through the channel_ramp bench (commit 15088ca). The figures of attempt 3 in the table come from the ring_clamp_study bench (commit 30fc942), which drives the ring's input diode with an ideal current of 0.25 to 0.57 uA and holds the clamp gate with a transconductance into 1 pF in place of the amplifier. Attempt 1 and the side runs named under attempt 3 ran in scratch ngspice decks of the same kind that are not part of the project, with the kit's models at the corner's process, supply and temperature. None of the three was run at the crossings, and no wake-up, headroom or mismatch run was made.

- **Attempt 1.** The replica held its output at 0.30 to 0.35 V, but the ring nodes peaked at 0.19 to 0.24 V, and the load gate had to reach 1.02 V at ss_cold and 1.07 V at tt. The load's overdrive is comparable to the swing and changes by about 2:1 over the current range, so the shape of its I-V curve changes with current. The nodes never settle within a half period, so the load's resistance near the crossing, 1/(k V_ov), sets the delay instead of V_sw/I. A load that stays linear over the swing needs an overdrive several times the swing, which does not fit under 1.1 V at ss_cold. With a 0.15 V reference the replica stayed above its level (0.17 to 0.30 V) with the gate at 0.82 to 1.25 V. Next fix: a stage whose nodes ramp at a current proportional to I between fixed levels.
- **Attempt 2.** Each node ramps at I/(2C), but its top level still follows the current. At ff_hot a rising node cannot pass its falling input plus the pair's VSG, which grows as n UT ln(I), so the swing grows from 574 to 702 mV and the exponent falls to 0.672. At ss_cold and 1.1 V the tail leaves saturation near the top, the swing falls from 947 to 921 mV, and the exponent rises to 1.090. Next fix: clamp each node at a level that does not depend on the current, with the crossing below the pair's VSG.
- **Attempt 3.** The replica-held clamp fixed the top level at tt and ss_cold (0.42 to 0.44 V, replica at 0.45 to 0.46 V). The sinks had to be wide as well: with 1u/4u sinks in moderate inversion tt gave 0.902, with 2u/2u 0.946, with 8u/2u 0.959 at 6.2 MHz. The same clamp with its gate at VSS instead of a replica gave 0.849 tt, 0.883 ss_cold and 0.806 ff_hot. At ff_hot the pair's VSG is below the clamp level, so the nodes peak at 0.34 to 0.40 V (0.26 to 0.28 V with a 0.30 V clamp) and never reach the clamp, and the input-plus-VSG limit of attempt 2 remains. A pair of 0.3 um width did not help (0.845 and 0.857). Next fix: a pair whose VSG at ff_hot stays above the clamp level (a longer pair, or a clamp level taken from a replica of the pair's own VSG), then a real amplifier in place of the ideal one, with its phase margin, its wake-up from a gate held in power-down, the headroom at ss_cold and 1.1 V, and the spread bench.

### CI time (at most 180 CPU minutes and 30 minutes on 8 cores, and 100 minutes on 2 cores; 200 and 30 before the review of the signed-off macro)

| Run | Change | CPU time | Wall time |
|---|---|---|---|
| clean-clone CI of b242a66 | spread and supply at 12 periods a swap state, channel from the operating point | 204 min | 54 min |
| clean-clone CI of 4db4515 | the model bench's decks at once on every core, supply and pair at 27 C only (the corner temperature behind `make corner-temps`), one flow for all corners, both configurations side by side | 238 min | 34 min |
| clean-clone CI of bf6d32d | the model bench starts a deck only while fewer tasks than cores are runnable | 189 min | 29 min |
| clean-clone CI of 03bbb17 | the same simulations, with the logic of attempt 6 at the logic supply current, on a machine with nothing else running | 218 min | 31 min |
| clean-clone CI of 306ff2c | the same simulations, documents only changed | 264 min | 37 min |
| clean-clone CI of 8289bed, 8 cores | the signed-off macro, run at its review | 225 min | 31 min |
| clean-clone CI of 8289bed, limited to 2 cores | the same, `taskset -c 0,1 bash .ci/run` | 222 min | 116 min |
| clean-clone CI of 4dab81c, limited to 2 cores | gen_model in place of the model bench in the zr_gen fault, conversion and ratio outside CI, shorter wakeup and powerdown runs, supply at the corner temperature | 307 min | 155 min |

The faults took 29 minutes in the first run, because the zr_gen fault reruns the model bench at each
corner with two corners at a time, and each bench ran its decks one after another. With every deck at
once the faults took 7 minutes, but during the checks the model benches of three corners added 24
processes to the 8 that sign-off already ran, and the CPU time rose by 34 minutes. Sixteen copies of
one table deck run at once on 8 cores took 59 s of CPU each against 54 s for one alone, so the time
slicing explains only part of the rise. The bench now waits for an idle core, which keeps the checks'
load near 8 and still lets it spread over the machine during the faults. Other simulations (one or two processes)
shared the machine during the runs of 4db4515 and bf6d32d. The run of 03bbb17 did the same work as that of
bf6d32d and took 29 CPU minutes more, so the CPU time moves by about 15% between runs, and the run of 306ff2c
took 264 CPU minutes for the same work again. The work sits at the budget rather than under it. Cutting more means a cheaper model bench, whose table and check
windows are already as short as model_agreement allows at ff_hot (0.40% against 0.5%).

### Logic supply current (project goal: VDDA during a conversion plus the logic's VDDD current, at most 20 uA)

The flow estimates the logic's VDDD current from the typical library with the rings at their typical
rates (7.2 and 10 MHz). With the control, its synchronisers, the code register and both clock muxes on
the 10 MHz reference clock for the whole window, it was 67 uA, and the goal's sum about 76 uA.

| Attempt | Change | flow.power_ua | Sum with span.idd_ua (8.53 uA) |
|---|---|---|---|
| 1 | area-driven synthesis, sg13g2_buf_2 and buf_4 in the clock tree | 44.3 | 52.8 |
| 2 | control and its synchronisers on a gated reference clock that passes one edge in 16 while the control waits (every edge around window ends, swaps and publishing), the reference counter's own gate as the counting flag, the code register clocked only at a publish, the clock muxes' flops clocked only around a swap | 27.3 | 35.8 |
| 3 | the clock tree without latency balancing, delay buffers or dummy loads, sg13g2_buf_1 and buf_2 only | 14.4 | 22.9 |
| 4 | control on a gated reference clock that passes one edge in 16 while counting, timed by the reference counter's own low bits instead of a prescaler, EN synchronised at every edge, no reset synchronisers, the code register clocked only at a publish, no clock tree | 24.2 (hold slack -0.565 ns) | 32.7 |
| 5 | as 4, with the reference counter stopping itself on the edge that completes the half window and the control's edges placed where the count cannot move, and the control's clock taken at one edge in 16 in the power run | 10.72 while counting, 12.27 over an 8-bit conversion | 20.80 |
| 6 | as 5, with the clock muxes' flops on gated copies of the rings, clocked only from reset to the first window and from the end of the first half to the 16th edge of the gap | 8.62 while counting, 20.02 between the halves, 10.23 over an 8-bit conversion | 18.76 |

The control of attempts 2 and 3 passed the control's RTL test (166 checks), the logic testbench and the
reset test, and its planted fault was caught. In the whole-macro co-simulation (span bench, Verilator
through d_cosim) it never raised DONE within 80 us in the first conversion, at -20 C at both tt and ff_hot
(the runs were stopped there). That RTL was lost, so the cause was not found.

Attempt 4 converted in the conversion bench at tt (code 178, `signoff sim signoff/zarin_ratio.toml
conversion --corner tt`) but failed hold in the flow. Its control read the reference count on the same
edge that moved the count, and without a clock tree the control clock arrived after the counter's first
stage had switched. Its power figure also kept the control at the full reference rate, because the power
engine carries a clock's activity through a gate. Read again with the gated rate, the same layout gave
10.74 uA.

In attempt 5 the reference counter closes its own gate when the count first reaches
N (or 2N in the second half), and the PTAT gate synchroniser follows that enable. While counting, the
control takes only the edges where the low four bits of the count read 7 (to watch WIN), and it runs at
every edge before the PTAT gate is seen open, after the count stops and once EN is seen low. Reset reaches
the clock muxes without synchronisers, because both mux outputs stay low until each mux has seen its own
ring. `flow/pre_cts.tcl` keeps the tree builder off every clock net. Attempt 5 passed the control's RTL
test (166 checks, none failed), the logic testbench (0 failures, 0 unknown outputs) and the trim unit
test, and the logic testbench failed 156 checks with the planted fault applied to a copy. The RTL test also passed when
built with Verilator 5.046, the version that builds the co-simulation library, with its wait for DONE
rewritten as a polling loop for Verilator. The flow (`signoff sim signoff/zarin_ratio.toml flow --corner tt`) gave setup slack 9.328 ns, hold
slack 0.120 ns, no violations, 1132.8 nA of leakage and 10.72 uA. The span bench at tt (`signoff sim
signoff/zarin_ratio.toml span --corner tt`) gave rising = 1, codes 153, 178 and 211 (the earlier control
gave 154, 180 and 212, and each half window lands on either side of a PTAT period) and edges_agree = 1 at
all three temperatures. The sum with span.idd_ua came to 19.25 uA with the counting power alone.

The power run takes the control clock at one edge in 16, which holds while the counters run. Between
the halves and around a publish the counters stand still and the control takes every reference edge, and
the flow then estimates 21.7 uA, most of it the clock power of the control's 22 flops. The flow now weighs
the two by an 8-bit conversion, the window that span.idd_ua averages over (256 counting reference periods
against about 42), and gives 12.27 uA, so the sum is 20.80 uA and the goal is still missed
(`signoff sim signoff/zarin_ratio.toml flow --corner tt`). While counting, the power is mostly at the ring
rate: the clock muxes' flops (3.4 uW), both ripple counters (2.3 uW), the gate latches (1.1 uW), the EN
synchroniser (1.0 uW) and the PTAT gate synchroniser (0.8 uW).

Attempt 6 is the design in use. It keeps the control of attempt 5 and clocks the flops of both clock
muxes from gated copies of the rings (`mux_gate_a` and `mux_gate_b`, enabled by `mux_wake`). The
control sets `mux_wake` at reset, in IDLE and when the first half ends, and clears it when the first
window starts and at the 16th edge of the gap. It therefore rises at least one control edge before swap
moves and falls only after both muxes have switched, so a gate never stops a mux halfway through a swap.
The enable crosses from the control into either ring, and its path into the gate latches is false in
`flow/constraint.sdc`. The power engine carries the ring activity through the gates, so both power runs
take the gated clocks at the ring rate for 24 of the 298 reference periods of an 8-bit conversion (by
the state sequence the gates are open for about 21). The weighted figure holds, while the counting
figure reads a little high and the between figure a little low.

Attempt 6 passed the control's RTL test (166 checks, none failed), the logic testbench (0 failures, 0
unknown outputs) and the trim unit test. With the planted fault applied to a copy (its hunk headers moved
by 13 lines) the logic testbench failed 156 checks. The flow (`signoff sim signoff/zarin_ratio.toml flow
--corner tt`) gave setup slack 9.692 ns, hold slack 0.112 ns, no violations, 1136.6 nA of leakage,
8.62 uA while counting, 20.02 uA between the halves and 10.23 uA over an 8-bit conversion, so the sum
with span.idd_ua is 18.76 uA. In the per-instance power of that layout while counting, the eight mux
flops (3.4 uW in attempt 5) take 0.28 uW together and the two new gate latches 0.62 uW. The conversion
bench at tt (`signoff sim signoff/zarin_ratio.toml conversion --corner tt`) gave code 178 and 8.53 uA.
The span bench at tt (`signoff sim signoff/zarin_ratio.toml span --corner tt`) gave rising = 1, codes
153, 178 and 211 and edges_agree = 1 at all three temperatures. The wake-up bench at ff_hot
(`signoff sim signoff/zarin_ratio.toml wakeup --corner ff_hot`) gave the first count at 5.71 us and
settled_lead_us = 0.854, the same as attempt 5 in the same bench. With the reset synchronisers of
attempts 1 to 3 the first count came 0.29 us later, at 6.00 us, and the lead was 1.14 us (clean-clone
CI of commit b242a66).

While counting, the largest remaining loads at the ring rate are the EN synchroniser (1.0 uW), the PTAT
gate synchroniser (0.76 uW), the reference counter's gate latch (0.46 uW) and the PTAT liveness flop
(0.38 uW). Taking the EN synchroniser on the gated control clock was tried in the RTL test only, where
all 166 checks passed. It was not kept, because the control then sees a stop only at its second gated
edge, up to about 34 reference periods after EN falls, while the test's check names 20 periods.


