Design review
=============

The plan of ZARIN-RATIO was reviewed before design work by reviewers who had no part in it, and a second
review read the plan and the specification again later. Each finding below is a failing case that the
reviewers worked by hand. The table keeps the fix that the design carries and the test or run in this
project that covers it. "Not yet" names the part of the work that will add the cover.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reference made of a subthreshold VGS plus a PTAT tap settles near the threshold extrapolated to
       0 K (about 0.6 V). The ratio falls to about 0.4, the 8-bit span to about 34 codes, and the
       transconductor leg needs about 1.26 V at ss_cold.
     - serious
     - zr_gen divides its zero-slope core (about 0.525 V) with 11 matched rppd units, tapped at 6/11.
     - gen bench (V_PTAT, V_REF and ratio at -20, 27 and 85 C at three corners); rows code_span and
       supply_shift
   * - R2
     - Without a swap, the ring loads' VT difference gives 3.5 to 9 C of spread.
     - serious
     - zr_swap exchanges V_PTAT and V_REF between the channels halfway through every window. The
       counters average the two states arithmetically, which leaves x (g + 1/g)/2 for a channel gain
       ratio g, so the ring loads are long (L 1.5 um) to hold g within about 2%.
     - spread bench, which prints the reading with and without the swap; row ratio_spread
   * - R3
     - Synchronous 13-bit counters on the ring clocks draw 8 to 12 uA, which the co-simulated logic
       never shows.
     - serious
     - Both counters are gated ripple counters (zr_ripple).
     - row active_current (VDDA); the flow's power figure and the sum goal: not yet (logic flow)
   * - R4
     - WIN is neither synchronised nor latched, so a change mid-window publishes a code of the wrong
       length or wraps the PTAT counter.
     - serious
     - WIN passes a two-flop synchroniser, is latched at each window start, and a change restarts the
       window. The PTAT counter saturates at 8191.
     - RTL test tests/rtl/zr_ctrl_tb.sv (WIN changes in both directions mid-window and swept across the
       end of a window, saturation)
   * - R5
     - A 32-period wait from the first REF edge starts counting while the channels still settle.
     - serious
     - The first window waits 64 REF periods and a toggle from the other channel.
     - rows wakeup_time and wakeup_order at three corners
   * - R6
     - Large ring mirrors slew slowly at wake-up and break the 20 us wake-up.
     - serious
     - Moderate ring devices (mirror 2u/8u), and a HOLD pulse of about 0.9 us in zr_vco that pulls the
       mirror line down.
     - rows wakeup_time and wakeup_order
   * - R7
     - A fixed 35 us run holds no conversion at ss_cold.
     - serious
     - Whole-macro runs stop on DONE with a cap of 80 us, and a run without DONE fails its measures.
     - span and conversion benches
   * - R8
     - A PMOS-input restorer with a mirror load cannot drive its inverter rail to rail.
     - serious
     - zr_restore has a rail-to-rail output stage.
     - span bench, which prints restorer output levels and compares restored and ring edges
   * - R9
     - A ring restarted from a balanced state does not start in a noiseless transient.
     - serious
     - During the HOLD pulse after PD_N rises, zr_vco forces one node of the first stage low and its
       twin high with tail 1 steered, so the ring starts from an unbalanced state.
     - row wakeup_order at three corners
   * - R10
     - The bias start-up injects current in power-down.
     - minor
     - The start-up of zr_bias is gated by PD_N.
     - row powerdown_current
   * - R11
     - The EN source resistance drives a bridge with no input capacitance.
     - minor
     - EN enters through a kit input buffer (sg13g2_buf_1) behind 10 kOhm.
     - wakeup bench
   * - R12
     - DONE that rises once cannot mark each new code.
     - minor
     - DONE toggles at each CODE update, and CODE holds for a whole window.
     - RTL test
   * - R13
     - The spread bench was said to run at all three corners.
     - not a fault
     - Rows with samples run at the typical corner only.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If V_REF falls with a fast corner, the ratio reaches 1 inside the range, and rings that share a
       supply can lock, so the code sticks.
     - serious
     - The voltage ratio at 85 C is at most 0.89 over the corners, but the ring's frequency is close to
       I^0.8, so the frequency ratio at 85 C reaches 0.94 at ff_hot. Still open.
     - row ratio_ceiling (f_PTAT/f_REF at 85 C at most 0.92 at every corner), listed as pending with
       0.9375; the extracted pair with shared supply impedance at ff_hot, 85 C: not yet (drawn pair)
   * - S2
     - Start and stop levels that pass separate synchronisers stretch the PTAT window by about two REF
       periods a half, so 8-bit readings are over 4 C high.
     - serious
     - The PTAT gate follows the REF count flag through one synchroniser for both edges, so the PTAT
       window spans exactly the counted REF periods.
     - RTL test (every code within 2 counts of its ideal value)
   * - S3
     - A WIN change just before the end of a window lets DONE deliver a code of the old length.
     - serious
     - The output CODE_WIN is loaded with CODE from the latched window length.
     - RTL test (every code is checked against the length that CODE_WIN reports)
   * - S4
     - EN falling while CODE loads can leave a corrupt code that is held through power-down.
     - serious
     - EN is synchronised, and the control keeps the rings running until a completed window is
       published, so ana_en is EN or the control's own active flag.
     - RTL test (EN edges swept across the publish edge)

Review of the first cut
-----------------------

The first cut was read as netlists and benches, its clean-clone CI was run again, and the swap-averaged
ring ratio of zr_analog was simulated at five temperatures at each corner. T1 to T3 concern the model and
logic work that follows the drawn pair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff_hot the frequency ratio at 85 C reaches 0.94 (project row 0.92). The ratio follows
       V_PTAT/V_REF to a power of 0.80 at -20 C but 0.55 at 85 C, which pulls both channels toward equal
       frequency and costs trimmed accuracy at 85 C.
     - serious
     - The channel bench found the transconductor exact and the ring sublinear (its swing is the load's
       VGS, only 0.09 to 0.14 V at ff_hot, 85 C). zr_gen now divides its core by 7/12, which lowers the
       ratio at 85 C. A linear ring needs a new load topology and is recorded as the next attempt.
     - channel bench (row channel_power, stretch); row ratio_ceiling; trim_error once the model exists
   * - D2
     - Every leaf schematic was a grid of devices joined by labels, so no mirror, pair or signal path
       could be seen.
     - serious
     - The six leaf cells are redrawn with wires, supplies at the top and ground at the bottom.
     - netgen comparison of old and new netlists, recorded in doc/schematics.md
   * - D3
     - CI took 233 CPU minutes, close to CI's limit on a 2-core machine before the drawn pair, the
       model, the flow and the faults were added.
     - serious
     - wakeup stops once both rings are checked after the first count, spread and supply start the core
       from its operating point and measure only the settled part of each swap state, span keeps
       trtol 7 with reltol 5e-4 (codes unchanged against the tighter setting), and the whole-macro decks
       share one include. With the extracted pair the runs of one CI add up to 259 minutes of wall time
       on a shared machine, so the 150 CPU-minute budget is not shown to hold yet.
     - `.ci/run` prints its CPU time, and the README records it
   * - D4
     - Each restorer draws 1.07 uA at tt, twice its share of the current budget.
     - minor
     - Not fixed. Each restorer still draws about 0.99 uA at tt. Two resized variants drew 0.85 and
       1.22 uA, the first with a 0.68 duty cycle at ff_hot, because the output stage's 0.1 uA slews its
       node over most of a half period. The macro total stays well within its 20 uA row.
     - channel bench (restorer levels and duty cycle); span bench (supply current)
   * - D5
     - The power-down bench measured only after a reset with EN never raised.
     - minor
     - The powerdown bench also drops EN in the middle of a window and measures after the macro powers
       down.
     - row powerdown_current (both cases)
   * - D6
     - zr_gen's IB3 input fed only a diode, 0.1 uA spent for nothing.
     - minor
     - The spare output of zr_bias and the IB3 input of zr_gen are removed (0.1 uA saved).
     - gen bench (generator current)
   * - D7
     - loop_stability covered only the transconductor loop, while zr_gen holds a flipped voltage
       follower that once oscillated near 1 MHz and two local delta-VGS loops.
     - serious
     - The loop bench opens each loop of zr_gen and zr_gm in a copy of the cell taken from the netlist
       under test and measures its loop gain by double injection. The flipped voltage follower shows
       62 deg at tt. The delta-VGS loops never reach a loop gain of 1 (0.29 to 0.32 at tt), so they
       print 180 deg.
     - row loop_stability (every loop prints loop.pm_deg)
   * - T1
     - The planted fault that should move a model figure sat in the swap switch, which the drawn pair
       replaces, so the model could not see it.
     - serious
     - Plant it in zr_gen, which stays schematic and feeds the model.
     - row trim_error: the fault tests/faults/zr_gen_well.patch ties the n-well of one delta-VGS
       device of zr_gen to VDD. A model bench run of the patched copy at ff_hot printed
       trim_error_c = 3.44 C against 2.0 C (10 ns step, reltol 5e-4), and the fault check of the
       clean-clone CI runs of commits b242a66 and 03bbb17 caught it
   * - T2
     - The logic bench had no model parameters in a clean clone.
     - serious
     - Drive the logic bench's model from fixed test frequencies kept in tests/cases.
     - row logic_bench: the logic testbench compiles the model with the test frequencies of
       tests/cases/logic_*.svh (10 and 8 MHz, a 3% slow ring, a ratio of 2.2), with no corner
   * - T3
     - Agreement checked only at the model table's own temperatures cannot see its interpolation.
     - minor
     - Check the model against the transistors at 0 and 70 C too, off the table's grid.
     - row model_agreement: the model bench takes its table at -30, 5, 45 and 90 C and compares at
       -20, 0, 27, 70 and 85 C

Review of the signed-off macro
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Ring frequency follows the current to a power of 0.55 at ff_hot (0.78 at tt, 0.85 at ss_cold),
       because each stage swings only by its load's VGS. At ff, 85 C the reading moves 3.55 C between
       1.1 and 1.3 V, against 0.40 C at 27 C, where the supply row stopped.
     - serious
     - Not fixed yet. A stage whose swing does not follow its current is needed. Three attempts (a
       replica-held triode load, a current-sink stage, a replica-held clamp) are recorded in
       doc/failures.md, the best at 0.950, 0.962 and 0.824 with an ideal amplifier. The supply bench
       now runs the corner's own temperature in CI.
     - channel bench at every corner (stretch row channel_power) and at the crossings, tabled in
       doc/channel.md; project row supply_shift_corner at every corner. Both stand in signoff/pending.
   * - E2
     - The logic's VDDD current comes from switching activities set by hand, and it exceeds the
       analog's current.
     - serious
     - Not yet. Power from a gate-level simulation of the routed netlist.
     - not yet: the logic-energy work
   * - E3
     - The flow script kept its figures in a stamped cache and started once a corner.
     - minor
     - The locked row logic_leakage runs at tt alone, so the flow runs once, in the bench's own run
       folder, with no cache and no lock.
     - flow bench, run once
   * - E4
     - The planted fault in zr_gen reran the model bench at every corner.
     - serious
     - The bench gen_model runs zr_gen's curves through the model with ideal channels and prints the
       generator's trim error (project row gen_trim_error) and V_PTAT/V_REF at 85 C (project row
       gen_ratio_ceiling). Through ideal channels the fault moves the trim error by at most 0.31 C, so it
       is aimed at gen_ratio_ceiling, which it lifts to 0.95 at tt and 1.03 at ff_hot.
     - faults check; rows gen_trim_error and gen_ratio_ceiling; `.ci/run` CPU time
   * - E5
     - Half of the real-number model parsed its parameter file.
     - minor
     - The model bench writes the parameters as a SystemVerilog include in its run folder, and the
       logic bench compiles the model with the test frequencies of tests/cases/logic_*.svh.
     - model bench; logic bench
   * - E6
     - The layout script of the pair had grown to 1082 lines with its own track assignment.
     - minor
     - Not yet. The rings are redrawn with explicit coordinates and a few paint procedures once the new
       stage is chosen.
     - not yet: the redraw of the rings
   * - N1
     - The supply mode's trim at 27 C cannot see V_REF(T).
     - serious
     - Not yet. Budget the term as VDDA dV / V_REF.
     - not yet: the supply-voltage mode
   * - N2
     - Once zr_gen and zr_bias are drawn, faults that patch only schematics move no row.
     - serious
     - Not yet. Each circuit fault patches the schematic and the leaf's Magic script alike.
     - not yet: the drawn core
   * - N3
     - The plan's CI arithmetic did not close.
     - serious
     - Each bench that this work added or lengthened names its CPU minutes and the cut that pays for it
       in the README's CI table, and a clean-clone run limited to 2 cores is recorded there.
     - `.ci/run` CPU time on a clean clone, on 2 cores, in the README
   * - N4
     - A linear channel does not give 0.1 C a code.
     - minor
     - Not yet. Count both edges of the restored PTAT clock.
     - not yet: the finer codes
