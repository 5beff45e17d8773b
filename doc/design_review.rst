Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each fault below was shown with a concrete failing case. The table keeps the case, its severity, the fix and the test or run that covers it. Rows R1 to R10 come from the first review, S1 to S4 from a second reading of the fixed plan, and T1 to T7 from the review of the first transistor loop. D1 was found while the band search was designed, E1 and E2 on the extracted ring, J1 by the random-jitter estimate, and V3, V5, V6, V7, V8 and V13 in the review of the drawn ring (its other findings are not yet covered). Where the covering test belongs to a part that is not built yet, the row says so and the part stands in signoff/pending.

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
     - Pump at 70 uA (Icp R = 0.7 V), 4-bit pump code in 6 uA steps, Kvco/f within 15%. The bandwidth is read as the -3 dB point of the jitter transfer, with half a reference period of delay. On the extracted ring Kvco/f is higher, and the ICP register resets to code 4 (64 uA), which the measured gain asks for.
     - tests/test_loop.py: the second-order known answer (2.058 fn at zeta = 0.707), the 100 uA case above and the spread of the fixed plan. The model bench (benches/model.py) gives the rows bandwidth_low, bandwidth_high and phase_margin at tt, slow and fast, over N = 24, 28 and 32, from block measurements at each corner.
   * - R2
     - Sixteen binary bands span 2.18 with the window, short of the 2.28 needed across slow and fast, so N = 32 at slow ran off band 0.
     - serious
     - 5-bit bank with a top step of at most 4%, five-step search, cal_fail only when an end band at the window's end misses the target.
     - vco bench at tt, slow and fast (range_low, range_high, band_overlap), and ``make crossings``, which runs every block's shortest bench at the four crossings (doc/notes/crossings.md). The ring oscillates at all four, and Kvco/f moves outside the plan's 15 % with the passives against the transistors, which stands in signoff/pending. The logic bench's cases start_n32_slow and start_n32_fast lock with cal_fail low on the parameter sets measured at slow and fast.
   * - R3
     - Calibrated cold with vctrl off mid-window, a 6% drift to 125 C needs vctrl near 1.1 V, the pump saturates and nothing relocks.
     - serious
     - vctrl monitor, 6-bit centring DAC in the V-to-I, background centring, relock on loss of lock, lock-wait timeout.
     - vco bench at the typical process at -40 and 125 C gives the drift, +5.02 % (doc/notes/model.md). The logic case drift_125c calibrates at -40 C with the lowest measured Kvco/f and drifts the ring over 200 us. It fails and stays in as a listed miss (tests/cases/logic_misses.txt): the window below the calibrated vctrl absorbs 4.1 %, and S1 allows the centring one code per 160 us.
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
     - ramp bench with the band code at reset on the extracted ring, printing lv_max, bounded by the row ramp_lv_max at its worst corner (fast).
   * - R7
     - With the reference stopped, lock and ready stay high while the output drifts 7% low, and a dead ring hangs the band search.
     - serious
     - Reference monitor in the feedback domain, missing count read as zero.
     - Logic cases ref_stop (reference stopped 5 us while locked) and dead_ring, and the Icarus reset test (reset_unknowns).
   * - R8
     - Duty trim run with Q disabled or in bypass nulls a static or 100 MHz signal and ends at an end code.
     - moderate
     - Trim always forces the ring input and Q on; qen and byp act at ready; end codes set trim_fail.
     - Logic cases qen_start and byp_start end with the same trim codes as a normal start. The quad bench (CI, three corners and 30 mismatch samples at slow) runs the same successive approximation on a line through two measured codes of the transistor buffer and detector, reads the decision on both sides of its result on the transistors, and prints trim_end_code, 0 in every run so far (doc/notes/quad-bench.md). tests/test_quad_bench.py gives the check codes it must move.
   * - R9
     - A 1 ns reference step makes the transistor loop run 30 to 33 minutes a corner.
     - serious
     - 0.2 ns step, lean preset, a 20 ns slice timed first, the specification's two-run method where the projection passes 25 minutes.
     - loop bench prints sim_span_ns and sim_points. The tt slice timing, the projection (3.4 h a corner) and the two-run times are in doc/notes/loop-runtime.md. Slices at slow and fast were not timed because those decks do not run yet.
   * - R10
     - At 3.2 GHz, I at 51% and Q at 49% duty shift the rising-edge spacing by 3.6 degrees.
     - moderate
     - Spacing is measured on rising and falling edges apart, 6-bit trim in 0.16% steps, detector offset below 1 mV.
     - tests/test_measure.py: spacing known answer (+3.6 degrees rising, -3.6 degrees falling). The quad bench (benches/quad.py) measures rising and falling spacing apart after the trim search, at tt, slow and fast and over 30 mismatch samples at slow, on the extracted ring. It runs in CI, where quadrature and duty are met at every corner and duty_mismatch over the samples, and quadrature_mismatch fails in 20 of the 30 samples through an I-to-Q skew that the duty trim cannot reach (doc/notes/quad-bench.md, signoff/pending).
   * - S1
     - One centring step (0.25%, 8 MHz at 3.2 GHz) moves the locked output by about 110 ps, and a filtered DAC that steps every window runs to its end before vctrl responds.
     - serious
     - The DAC output must be filtered with a time constant of at least 40 us, and the logic waits several time constants between codes.
     - vp_vi's DAC filter, 51 to 78 us over the corners (ring_dac bench, doc/notes/vi-dac-filter.md), and the logic case centring_step, which bounds the feedback offset's move during one step at 3 ps (1.00 ps measured).
   * - S2
     - At slow, a ring left 3% fast at mid-window is pushed to about 3.7 GHz by the acquisition transient, the divider misses counts and the loop latches at the top rail.
     - serious
     - The divide-by-4, converter and counter must count correctly up to the ring's frequency with vctrl at the rail.
     - loop bench preset runs the next faster band with vctrl at the supply and prints rail_count_error, bounded by the row rail_count at every corner.
   * - S3
     - With the ring 0.7% off and the pump idle, count windows of 64 cycles never differ by two, so lock is reported on a ring slipping a cycle every 1.4 us.
     - moderate
     - Add a phase check: a window with any UP or DN pulse longer than about 1 ns is bad.
     - vp_pfd's wide output (pfd_pump bench) and the logic case pump_off. The fault tests/faults/logic_lock_wide.patch (lock detector ignoring wide) must be caught by the logic bench.
   * - S4
     - Reference bypass does not act when calibration fails, and drops out while the loop relocks.
     - moderate
     - byp acts at once in every sequencer state and duty trim is skipped while it is set.
     - Logic cases byp_after_cal_fail and byp_relock.
   * - T1
     - The settle run's static phase error of 30.8 ps at tt was set by the PFD's input edges. fb from a 2/4 um inverter moved the PFD's zero-charge point by 16 ps and a 30 fF load by 34 ps, and the settle run drove fb from an edge that no block makes.
     - serious
     - Identical receivers in front of both PFD inputs, equal 10 fF wire loads on ref and fb, the output buffer fed from the PFD's own reference tap, and the settle run's fb driven through a copy of the counter's output stage and its load.
     - static_phase_error at every corner, with balance_ps (the held-vctrl zero-charge offset of PFD and pump, volute/balance.py) printed beside it by the loop bench: 2.8 ps against a balance of +5.9 ps at tt, 3.2 ps against −5.2 ps at slow and 3.9 ps against −0.5 ps at fast in the CI run of commit e58d0d5, after the PFD was rebuilt (doc/notes/pfd-inputs.md). The balance bench (benches/dev/pump.toml) moved by 6.8 to 14.7 ps across the three fb drivers, down from 33 to 71 ps (doc/notes/pfd-inputs.md).
   * - T2
     - The whole deck did not start at slow (operating point) and at fast ('timestep too small' at vp_bias xqref). xqref and other npn13G2 sat in saturation.
     - serious
     - xqref taken out of saturation, bias core held at its ramp state during the operating point, the whole deck started from the operating points of three of its parts, bias sinks loaded in partial decks. Every deck with the ring carries a breakpoint every 6 ps over its first nanosecond, because at fast a 6 ps step while the ring and the latches leave their balanced points stopped the deck (read from the logs as a NaN left in a self-heating npn13G2). No simulator option was added (doc/notes/corner-start.md, doc/notes/loop-bench.md).
     - The row lock and the loop's rows at tt, slow and fast. The loop bench locks at all three corners (runs in doc/notes/loop-bench.md and the CI run in the README), and the start bench (benches/dev/start.toml) runs the whole deck's first 20 ns at any band and vctrl.
   * - T3
     - The counter's floating stack nodes reached 1.40 V across an sg13_lv device at tt and 1.51 V at fast.
     - moderate
     - Static master-slave flops with every node driven in both clock phases, stack nodes tied, edge-rate limiting capacitors (doc/notes/div-chain.md).
     - loop_lv_max at every corner, and the chain, power-up and counter benches of benches/dev/div.toml at tt, slow and fast: the counter stays at 1.293 V or below and the converter at 1.298 V (fast), every ratio counting over 1.8 to 4.6 GHz of ring frequency (doc/notes/div-chain.md).
   * - T4
     - Noise of a sizeable fraction of the step between samples crossed the level several times an edge and multiplied the RMS period jitter.
     - moderate
     - Crossing detection with hysteresis (a tenth of the peak-to-peak range by default).
     - tests/test_measure.py: the noisy-sinusoid case with chatter at every edge, beside the original known-answer case.
   * - T5
     - CI took 187 CPU minutes and 55 to 62 minutes on 8 cores, more than a 2-core machine can finish in 120 minutes.
     - serious
     - A CPU budget of 150 minutes for the whole of CI, the bias started without long waits, a lean preset that reuses the fit's ring points, a check run that finds its own first feedback edge in place of a separate slice, the settle, balance and model runs in a second process beside the check run, the settle deck at reltol 3e-4, fewer and larger devices in the duty detector.
     - doc/notes/ci-time.md, from the CI run of commit e58d0d5, bench by bench and corner by corner: 97.5 CPU minutes and 23.6 minutes of wall time on 8 cores, with the loop bench at all three corners.
   * - T6
     - The loop run's hold pulse connected vctrl to vmid for 2 ns and kicked it from 0.48 to 0.556 V, so the settle run mixed the step with a frequency kick.
     - moderate
     - A freeze input holds the PFD in reset without the vmid switch. The loop run starts with freeze released and hold low.
     - model_agreement at every corner (1.9 % at tt, 1.2 % at slow and 2.2 % at fast in the CI run of commit e58d0d5, after the rebuilt PFD removed the extra charge near lock that the model did not carry), and the lock plot (doc/plots/lock_tt.png), which shows the step alone.
   * - T7
     - At fast, 125 C and low supply the vco bench gave no full cycle at vctrl = 0.625 V.
     - moderate
     - The ring was never simulated there: the transient operating point at vctrl = 0.625 V ended in NaN from the self-heating network under KLU, while a plain operating point converged. The vco bench now sets gmin = 1e-11 S, which moves a period at tt by 3.5 ppm, and names a failed operating point as such.
     - ``make crossings``: at fast, 125 C and low supply the bench gives 2.00 to 5.79 GHz with 276 MHz of overlap, at slow and -40 C 1.29 to 3.98 GHz (doc/notes/ring-vco-bench.md).
   * - D1
     - A 16-cycle count can read a band up to 6 % fast as exactly on target, so the five-step search can end two bands away and the neighbour check cannot recover. Over 151 targets the search as planned missed the nearest band 25 times, worst 4.57 % (0.22 V of vctrl at 0.21/V).
     - moderate
     - After the neighbour check, when both final bands lie on one side of the target, the search walks one band towards it and counts again over 128 cycles, at most twice (WALK = 2). Worst error 1.67 %, band search at most 696 reference cycles.
     - tests/rtl/tb_bandcal.sv (156 targets), and the logic bench's start cases.
   * - E1
     - In the first drawing of the ring the five band lines ran side by side and coupled by about 40 fF to each neighbour. A bit that rose kicked its neighbour, held at vdd through the 1 kOhm driver, above vdd, and the vco bench on the extracted ring printed lv_max 1.36 V at tt and 1.43 V at fast at switch gates.
     - moderate
     - Switches stacked in the centre of the bank with mirrored plate tracks, band spines on alternate metals and vss lines between the band links. The largest line-to-line coupling is 2.1 fF.
     - vco bench on the extracted ring at tt, slow and fast (row vco_lv_max), which steps every band in one transient through the 1 kOhm driver (doc/notes/ring-layout.md).
   * - E2
     - The extracted ring ran at 0.82 of its schematic, 1.6 % above ring_fmax at slow, and its band lines (about 30 fF each) switch a bit fully on only about 0.25 ns after a step, so a band read 0.2 periods after its step read up to 15 % fast and the fit read Kvco/f 12 % high in band 9.
     - serious
     - Fixed capacitors 5.8 um instead of 7.48 um. The vco bench and the fit wait 0.6 ns after a band step. The ICP register resets to code 4, which the measured Kvco/f of the extracted ring asks for.
     - ring bench (ring_fmax) of signoff/vp_ring.toml and the vco, model and loop benches of signoff/volute.toml, every one on the extracted ring at tt, slow and fast.
   * - J1
     - The plan's jitter budget (ring 0.8, resistor 0.5, pump 0.4, divider and PFD 0.3, bias 0.3, total 1.1 ps rms at slow) does not hold. The estimate on the extracted ring is 8.40, 8.73 and 10.01 ps rms at tt, slow and fast. The ring (3.9 to 5.5 ps), the V-to-I, which had no line (4.4 to 5.3 ps), and the bias through vbn (4.1 to 8.1 ps) each exceed the 3 ps limit alone.
     - serious
     - Three attempts (doc/notes/jitter.md): a 105 kHz filter on the bias block's mirror gate, which lowers the bias term to 1.1 to 1.4 ps and the estimate to 6.7, 7.7 and 6.1 ps; the V-to-I at 14 times its current, which lowers its term to 1.2 to 1.4 ps for 12 mW; and the loop's bandwidth, where pump code 6 or a quarter C2 lowers the estimate by 8 to 18 % within the bandwidth rows. The first two were taken back out after the whole deck failed to start at slow and fast with them, and stand as measured. The ring, pump and filter alone leave 3.65 to 5.12 ps, so the row stays open in signoff/pending and asks for a lower-noise ring.
     - jitter bench (benches/jitter.py, volute/jitter.py) at tt, slow and fast, with the figure of each source (doc/notes/jitter.md). tests/test_jitter.py holds the budget's known answers.
   * - V6
     - One 64-cycle window with the right count and no wide pulse set lock, and the sequencer moved on to trim and ready. A loop slipping by less than about 0.12 % passes single windows between its slips. With the pump off, the logic before the change reached ready at 10.54 us with the ring 0.1 % fast and at 13.28 us with it 0.1 % slow (logic bench cases below, model at tt).
     - serious
     - The lock detector reports settled after four good windows in a row, and the sequencer leaves LOCK for TRIM or READY only then. Lock itself still rises after one window. Ready comes about 2 us later (9.79 us against 7.69 us in the model cold start at tt).
     - The logic bench's cases slip_fast and slip_slow (pump off, ring 0.1 % fast and slow, no ready within 30 us), which fail on the logic without the change. The fault tests/faults/logic_lock_wide.patch is still caught by pump_off, slip_fast and slip_slow.
   * - V13
     - With V6 fixed, a target just beyond the ring's reach (end band, window end) passes the band search, and the loop slips within four windows, so every loss of lock reran the band search for ever without cal_fail.
     - moderate
     - A second loss of lock before ready is reached again ends in FAIL with cal_fail.
     - The logic bench's case out_of_reach: band 0 with Kvco/f 16 % low (as with ss transistors and bcs passives) passes the count, and the top of its window falls 0.05 % short. The logic without the change ran four band searches in 60 us without cal_fail, and with it cal_fail rises at 37.5 us after two.
   * - V7
     - A missing reference edge left DN on until ref_lost froze the pump after 8 feedback edges, so the ref_stop case moved vctrl by 182 mV before freeze, and a gap of one to seven edges was never reported. In the model at tt, a one-edge or three-edge gap while ready or during the trim moved the filter's integrating capacitor by 144 to 153 mV.
     - serious
     - A catcher clocked by wide itself, enabled by lock, asserts freeze about 1 ns into a PFD pulse past the wide threshold and is cleared on a feedback edge once reference edges return. STATUS[7] records the event (write one to clear). A lock window in which it was set is not judged unless the one before was not judged either. ref_lost keeps its 8 edges.
     - The logic bench's cases ref_stop (vctrl moves 2.3 mV before freeze, bound 30 mV), gap1_ready, gap3_ready, gap1_trim and gap3_trim (capacitor within 2.3 mV, no band search, no lock drop, STATUS[7] set and cleared), all of which fail on the logic without the change; tests/rtl/tb_logic.sv (reference_back, gap_clear, relock).
   * - V3
     - The reference spur was read only from the settle run, whose oscillator is a fitted model, so paths through vbn and the supplies on the whole transistor deck were not in the figure.
     - moderate
     - The check run's output edges give a second figure on the whole deck, over its last five reference cycles, with the step's settling taken out by a fifth-degree trend in the fit (volute/measure.py, spur_dbc with trend). The row reads the worse of the two.
     - loop bench at tt, slow and fast (spur_check_dbc, spur_settle_dbc and the row ref_spur). tests/test_measure.py holds a known answer with a settling phase, which a straight-line fit misreads by more than 3 dB.
   * - V5
     - The logic bench's parameter sets came from the schematic ring and the old PFD, and the extracted ring runs 8 to 10 % away from them in band frequency (model bench on commit cf53a47 against tests/cases/model_CORNER.params).
     - moderate
     - The sets are refreshed from the model bench's runs on the extracted ring, each naming its run, and the model bench prints set_distance_pct, the largest band-frequency distance of its fresh fit from the committed set of its corner.
     - The row model_set_distance (at most 3 %) at tt, slow and fast, so a change that moves the ring fails CI until the sets follow it. The wide threshold, the DAC and duty-detector time constants and vp_vmon's trip points are not yet measured into the parameter files.
   * - V8
     - At vcc 2.625 V, vdd 1.14 V and 125 C, which no named corner pairs, the buffer's idle steering devices reached Vce 1.587 V, the divider's follower sinks 1.555 V (their series rppd dropped 0.25 V where the comment said 0.5 V), and the duty detector's cascodes 1.471 V.
     - serious
     - Prepared, not in the product: the sinks' rppd at 1 kOhm; an Nx=1 cascode at 0.72 vcc between each selector pair of the buffer and its steering device; the duty detector's cascode bases on an rppd divider at 0.55 vcc, and its level-shift followers on a shared collector resistor (doc/notes/supply-split.md).
     - The fix was measured on the quad bench at that split (worst device of the three blocks 1.35 V, build/runs/sp_after2_split) and taken back out, because the whole deck with it was not shown to lock at fast; the case stands in signoff/pending (supply_split), and the rows quad_vce_split and quad_lv_split come with the fix.
