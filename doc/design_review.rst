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
