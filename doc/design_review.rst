Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each fault below was shown with a concrete failing case. The table keeps the case, its severity, the fix and the test or run that covers it. Rows R1 to R10 come from the first review and S1 to S4 from a second reading of the fixed plan. Where the covering test belongs to a part that is not built yet, the row says so and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With 100 uA of pump current the loop crosses over at 3.8 MHz with 62.9 degrees, but the jitter transfer peaks 1.05 dB and reaches -3 dB only at 6.36 MHz.
     - serious
     - Pump at 70 uA (Icp R = 0.7 V), 4-bit pump code in 6 uA steps, Kvco/f within 15%. The bandwidth is read as the -3 dB point of the jitter transfer, with half a reference period of delay.
     - tests/test_loop.py: the second-order known answer (2.058 fn at zeta = 0.707), the 100 uA case above and the spread of the fixed plan. The rows bandwidth_low, bandwidth_high and phase_margin need the model bench, which is not built yet.
   * - R2
     - Sixteen binary bands span 2.18 with the window, short of the 2.28 needed across slow and fast, so N = 32 at slow ran off band 0.
     - serious
     - 5-bit bank with a top step of at most 4%, five-step search, cal_fail only when an end band at the window's end misses the target.
     - vco bench at tt, slow and fast (range_low, range_high, band_overlap), and ``make crossings`` at the slow-cold and fast-hot-low-supply crossings. Slow and cold was met. At fast, hot and low supply the ring did not start at vctrl = 0.625 V in the bench's window, which stands in signoff/pending. The logic case at slow belongs to the control logic, not built yet.
   * - R3
     - Calibrated cold with vctrl off mid-window, a 6% drift to 125 C needs vctrl near 1.1 V, the pump saturates and nothing relocks.
     - serious
     - vctrl monitor, 6-bit centring DAC in the V-to-I, background centring, relock on loss of lock, lock-wait timeout.
     - vco bench prints f16_mid_ghz at each corner for the drift. The model run with background centring belongs to the logic and model, not built yet.
   * - R4
     - A plain npn steering split makes Kvco/f follow 1/T, from 0.322/V at -40 C to 0.188/V at 125 C.
     - serious
     - Translinear V-to-I, with the hv PMOS pair loaded by npn13G2 diodes matched to the steering pairs.
     - vco bench prints Kvco/f at mid-window in bands 0, 16 and 31 at every corner and at the crossings.
   * - R5
     - A pair fed at EF levels with loads at vcc sees 1.72 to 1.82 V on its off side, above the npn13G2's 1.6 V.
     - serious
     - Such pairs take collector levels or a shared rppd common-mode drop. Every npn13G2 stays at or below 1.5 V.
     - loop and vco benches print vce_max for every npn13G2 below them, bounded by the rows loop_vce_max and vco_vce_max of signoff/volute.toml.
   * - R6
     - During power-up a band switch whose bit is off floats, and the MIM couples the collector ramp onto it (about 2.4 V on an sg13_lv device).
     - moderate
     - Every switch terminal is bled to vss through rppd.
     - ramp bench with the band code at reset, printing lv_max, bounded by the row ramp_lv_max at every corner.
   * - R7
     - With the reference stopped, lock and ready stay high while the output drifts 7% low, and a dead ring hangs the band search.
     - serious
     - Reference monitor in the feedback domain, missing count read as zero.
     - Logic cases with the model, not built yet.
   * - R8
     - Duty trim run with Q disabled or in bypass nulls a static or 100 MHz signal and ends at an end code.
     - moderate
     - Trim always forces the ring input and Q on; qen and byp act at ready; end codes set trim_fail.
     - Logic cases with the model, not built yet.
   * - R9
     - A 1 ns reference step makes the transistor loop run 30 to 33 minutes a corner.
     - serious
     - 0.2 ns step, lean preset, a 20 ns slice timed first, the specification's two-run method where the projection passes 25 minutes.
     - loop bench prints sim_span_ns and sim_points. The tt slice timing, the projection (3.4 h a corner) and the two-run times are in doc/notes/loop-runtime.md. Slices at slow and fast were not timed because those decks do not run yet.
   * - R10
     - At 3.2 GHz, I at 51% and Q at 49% duty shift the rising-edge spacing by 3.6 degrees.
     - moderate
     - Spacing is measured on rising and falling edges apart, 6-bit trim in 0.16% steps, detector offset below 1 mV.
     - tests/test_measure.py: spacing known answer (+3.6 degrees rising, -3.6 degrees falling). The 30-sample quad run is not built yet.
   * - S1
     - One centring step (0.25%, 8 MHz at 3.2 GHz) moves the locked output by about 110 ps, and a filtered DAC that steps every window runs to its end before vctrl responds.
     - serious
     - The DAC output must be filtered with a time constant of at least 40 us, and the logic waits several time constants between codes.
     - A logic-bench case bounding the model's output phase error during a centring step. Not built yet (logic and model).
   * - S2
     - At slow, a ring left 3% fast at mid-window is pushed to about 3.7 GHz by the acquisition transient, the divider misses counts and the loop latches at the top rail.
     - serious
     - The divide-by-4, converter and counter must count correctly up to the ring's frequency with vctrl at the rail.
     - loop bench preset runs the next faster band with vctrl at the supply and prints rail_count_error, bounded by the row rail_count at every corner.
   * - S3
     - With the ring 0.7% off and the pump idle, count windows of 64 cycles never differ by two, so lock is reported on a ring slipping a cycle every 1.4 us.
     - moderate
     - Add a phase check: a window with any UP or DN pulse longer than about 1 ns is bad.
     - A logic-bench case with the pump disabled and the ring 0.5% off. Not built yet (logic).
   * - S4
     - Reference bypass does not act when calibration fails, and drops out while the loop relocks.
     - moderate
     - byp acts at once in every sequencer state and duty trim is skipped while it is set.
     - Logic-bench cases for both. Not built yet (logic).
