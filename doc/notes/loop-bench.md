# Transistor loop bench

benches/loop.py runs the loop of vp_top at one corner with N = 32, pump code 4 (the ICP register's reset value, which the sequencer applies; code 5 in the schematic runs further down) and ctr = 32. The loop starts from preset codes and vctrl, with the PFD in reset and the reference 0.2 ns late.

| Run | Deck | What it gives |
|---|---|---|
| fit | the lean block benches of volute/fit.py | the corner's model parameters (loop.params), and from them the band and vctrl for 3.2 GHz |
| preset | bias, V-to-I, ring, its loads and the divider chain, vctrl forced | the ring's frequency at the fitted band and vctrl; without a fit, the band search and Kvco/f in its place |
| rail | the same part, in the settle branch beside the check run | the count with the next faster band at vctrl = vdd (rail_count_error) |
| settle | transistor bias, PFD, pump, filter and monitor, with the oscillator and dividers as a model fitted at the corner | lock, lock time, static phase error, the vctrl ripple at 100 MHz and the spur from it |
| balance | PFD and pump with vctrl held at the preset (volute/balance.py) | balance_ps, the zero-charge offset printed beside phase_error_ps |
| model | model/tb_step.sv in Icarus from the same preset and step | step_error_pct |
| check | the whole transistor deck from the preset, reference held low until the first feedback edge that the PFD acts on and then 0.2 ns late for ten reference cycles | 32 output cycles in every feedback period, vctrl falling and the offset shrinking, supply power, worst npn13G2 Vce and sg13_lv terminal voltage over the run |

The reference spur has two readings. The settle run gives spur_settle_dbc from the vctrl ripple through the fitted oscillator gain, over its lock window. The check run gives spur_check_dbc from the output edges of the whole transistor deck, so paths through vbn and the supplies are in it. Its ten cycles end before lock, so it takes the last five reference periods and fits the time-interval error with a fifth-degree trend, which takes out the step's settling, beside the 100 MHz tone (volute/measure.py, spur_dbc). The pump's pulses are still larger there than in lock, so this reading is the pessimistic one: −54 dBc at tt against −66 dBc from the settle run (build/runs/loop_tt_base). The CI run of commit a2e081d read −54.2, −50.9 and −44.6 dBc from the check run at tt, slow and fast against −66.1, −64.6 and −67.0 dBc from the settle run. Over the trend degrees 3 to 9 the tt figure moved by 0.9 dB. spur_dbc, which the row ref_spur reads, is the worse of the two.

The bench takes the port list of volute_pll from the .subckt line of analog/vp_top.sp and puts a source on every input port. A port it does not know stops the bench.

## Starting the loop

The PFD must start in reset without moving vctrl, so that the settle and check runs show the reference step alone. Where volute_pll has a freeze port, freeze is held high through the operating point and released from 2 to 3 ns, and the first feedback edge after that starts the step. Without it, the storage nodes of vp_pfd (upn, dnn, upx, dnx and rst) are set by .ic to the state that a reset leaves, and the first feedback edge of the run starts the step. hold stays low throughout, so vctrl is never connected to vmid.

The check run holds the reference source low and stops at the first feedback edge after the loop closes (ngspice `stop when` breakpoints). It reads that edge's time, sets the delay of the reference's pulse source by `alter` so that the first reference edge comes 0.2 ns later, and resumes for ten reference cycles. Until the bench was reorganised for CI time, a separate slice run of the same deck found that edge and read the device limits over the first 10 ns, and the check run then simulated the same start again. The device limits are now read over the whole check run, which covers the start and ten cycles in lock. The settle, balance and model runs need only the preset, so they run beside the check run in a second process (doc/notes/loop-runtime.md).

Every deck with the ring has a breakpoint every 6 ps over its first ns, which keeps the step near 1 ps while the ring and the latches leave their balanced points (see The stop at fast). MAX_STEP (6 ps) holds afterwards.

## Preset

The fit measures the ring in its own lean decks, and the oscillator part of vp_top runs a little slower (fit_error_pct, 0.86 % and 1.89 % in the two tt runs and 1.6 % at slow). The check run would see that as a frequency step of about 90 ps a reference cycle, larger than the 0.2 ns step over ten cycles. The preset therefore measures the fitted band at the fitted vctrl on the oscillator part of vp_top and moves vctrl by ln(3.2 GHz / f) / (Kvco/f). The settle run's oscillator model is scaled to the same point, so both runs start at 3.2 GHz. The model run keeps the fit's own vctrl (vctrl_fit), at which the model runs at 3.2 GHz.

## Settle run

The oscillator and dividers are a quadrature B-source oscillator at f_mid/32 exp(k (vctrl − vmid)), with f_mid, k and vmid from the preset. Its output drives the gate of a copy of the devices of vp_tspc that drive fb, so the PFD sees the edge of the counter's own output stage, and fb keeps its wire estimate and the PFD input as load. A short first run of the same deck finds the first feedback edge after the output stage, and the reference is placed 0.2 ns after it. The reference spur is computed from the vctrl ripple through the fitted Kvco.

## Model comparison

The model run (model/tb_step.sv) gets the parameter file that the fit wrote in the same bench run, the preset's band and vctrl, the same pump code, N = 32 and the same 0.2 ns reference step, and prints the feedback offset at every reference edge. The settle run gives the same offsets at its reference edges.

For each run the offsets are taken from its own lock value, the mean of the offsets at reference edges 100 to 129 (1.0 to 1.3 us after the step), and divided by the size of the first offset's distance from that value. step_error_pct is the largest difference of the model's normalised offset from the settle run's over reference edges 0 to 99, in percent. The sign is kept, so a step of the wrong sense counts as 200 %.

The static offsets of the two runs differ (the model's PFD delays against the transistor phase error), and the settle run's first offset is a little short of 0.2 ns because of the output stage's delay. Both are taken out by the lock value and the normalisation, so the figure compares the shape and speed of the response alone.

## Results

The CI run of commit a76c473 (`.ci/run` in a clean clone) at the three corners, on the extracted ring, with pump code 4 and 12 fF on the ref receiver's first stage (doc/notes/pfd-inputs.md). The fit, preset and check runs simulate the extracted ring. The settle run's oscillator is the model fitted to it.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| band, vctrl_fit, vctrl_preset | 10, 0.629 V, 0.681 V | 6, 0.613 V, 0.642 V | 15, 0.599 V, 0.614 V | fit, preset |
| kvco_over_f, fit_error_pct | 0.279 /V, 1.47 % | 0.276 /V, 0.80 % | 0.276 /V, 0.44 % | fit, preset |
| rail_count_error | 0.0065 | 0.0040 | 0.0133 | preset |
| locked | 1 | 1 | 1 | settle and check |
| lock_time_ns | 580 | 670 | 570 | settle |
| phase_error_ps (signed, fb later is positive) | +12.6 | −1.8 | +10.9 | settle |
| balance_ps | +15.1 | −4.4 | +16.6 | balance |
| spur_dbc | −66.7 | −63.4 | −65.7 | settle |
| step_error_pct | 1.5 | 1.7 | 1.9 | settle and model |
| check offset, first and last | −201 to +40 ps | −201 to −1 ps | −201 to −10 ps | check |
| power_mw | 67.0 | 57.7 | 77.1 | check |
| vce_max | 1.39 V (x1.xobuf.xqsib) | 1.35 V (x1.xobuf.xqsqb) | 1.43 V (x1.xdiv4.xqfpt) | check |
| lv_max | 1.306 V (x1.xpfd.xmfn1, missed) | 1.237 V (x1.xpfd.xmdx1) | 1.369 V (x1.xpfd.xmdx1, missed) | check |
| cpu_total_s | 1615 | 1416 | 1896 | all runs |

The extracted ring's band search ends on other bands than the schematic's, so the lock points moved (0.61 to 0.63 V in the fit against 0.55 to 0.67 V before). The static phase error follows the balance at the lock point, which moves by about 110 ps/V with vctrl (doc/notes/pfd-inputs.md). Before the ref-side load the loop at slow locked at 0.50 V with 25.7 ps (build/runs/loop-ext-slow). The Kvco/f that the fit reads in the locked band (0.276 to 0.279 /V) is above the vco bench's mid-window figures (0.256 to 0.264 /V in band 16), because the fit's Kvco run steps the band within one transient and the period still drifts after the 0.6 ns wait (signoff/pending, vco_band_step).

## Results on the schematic ring

The CI run of commit e58d0d5 (`.ci/run` in a clean clone, schematic) at the three corners, with the PFD rebuilt as in doc/notes/pfd-inputs.md, the check run finding its own first feedback edge and the settle deck at reltol 3e-4.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| band, vctrl_fit, vctrl_preset | 8, 0.635 V, 0.698 V | 4, 0.667 V, 0.733 V | 12, 0.546 V, 0.539 V | fit, preset |
| fit_error_pct | 1.65 % | 1.65 % | −0.21 % | preset |
| rail_count_error | 0.0072 | 0.0045 | 0.0069 | preset |
| locked | 1 | 1 | 1 | settle and check |
| lock_time_ns | 640 | 650 | 480 | settle |
| phase_error_ps (signed, fb later is positive) | +2.8 | −3.2 | −3.9 | settle |
| balance_ps | +5.9 | −5.2 | −0.5 | balance |
| spur_dbc | −65.9 | −64.1 | −67.9 | settle |
| step_error_pct | 1.9 | 1.2 | 2.2 | settle and model |
| check offset, first and last | −201 to −10 ps | −201 to −47 ps | −201 to −39 ps | check |
| power_mw | 67.0 | 57.7 | 77.1 | check |
| vce_max | 1.39 V (x1.xobuf.xqsib) | 1.35 V (x1.xobuf.xqsqb) | 1.43 V (x1.xdiv4.xqfpt) | check |
| lv_max | 1.34 V (x1.xpfd.xmsp1, missed) | 1.27 V (x1.xpfd.xmsp1) | 1.37 V (x1.xpfd.xmfn1, missed) | check |
| cpu_total_s | 1154 | 1052 | 1432 | all runs |

With the rebuilt PFD the model and the transistors agree within 2.2 % at every corner, against 10.2 % and 36.4 % at tt and slow before, and the static phase error fell to 3 to 4 ps. The loop now settles more slowly than with the old PFD, whose extra charge near lock (1.5 to 2.5 times the pump current) the model did not carry, so the lock time is 480 to 650 ns against 330 to 520 ns with the old PFD, and the check run's last offset is −10 to −47 ps instead of +22 to +27 ps. The device limits are read over the whole check run since the slice run was merged into it, which showed overshoots at the old PFD's wide NAND (1.48 to 1.54 V) that the slice, with the reference held low, never reached. The worst lv device at tt and fast now sits on the fb receiver's first-stage node.

## First results at tt

Two runs of `signoff sim signoff/volute.toml loop --corner tt` on the schematic, with the PFD held by freeze. Run A had the PFD receivers, the fit and the model merged. Run B (`--out build/runs/tt5`) had, in addition, the whole-deck start from the operating points of its parts, the static counter, the resized duty detector and the filtered centring DAC. The settle figures are from the settle run, the count, correction and power from the check run, and the device limits from the slice.

| Figure | Run A | Run B | Bench run |
|---|---|---|---|
| band, vctrl_fit, vctrl_preset | 8, 0.658 V, 0.692 V | 8, 0.635 V, 0.707 V | fit, preset |
| fit_error_pct (fit's ring against the whole deck's) | 0.86 % | 1.89 % | preset |
| rail_count_error (band 7 at vctrl = vdd) | 0.0088 (3.91 GHz) | 0.0074 (3.88 GHz) | preset |
| locked | 1 | 1 (see below) | settle and check |
| lock_time_ns | 520 | 510 | settle |
| phase_error_ps (feedback later than reference) | 18.4 | 18.4 | settle |
| balance_ps | 19.0 | 19.1 | balance |
| spur_dbc | −70.1 | −69.9 | settle |
| step_error_pct | 10.4 | 10.2 | settle and model |
| check count and correction | 1 and 1, offset −201 to +13 ps | 1 and 1, offset −201 to +25 ps | check |
| power_mw | 68.8 | 68.8 | check |
| vce_max | 1.39 V (x1.xobuf.xqsqb) | 1.39 V (x1.xobuf.xqsqb) | slice |
| lv_max | 1.40 V (x1.xtspc.xmff, missed) | 1.38 V (x1.xpfd.xmfp2, missed) | slice |

Run B printed locked = 0 and check_count_ok = 0. Its counter gave a feedback edge at 1.9 ns, while the ring was starting and freeze held the PFD, and the check run counted 24 output cycles from that edge to the first one that the PFD acts on (9.4 ns). Every later period held 32. The check run now counts from the slice's first edge only, and the same check.txt read again by the corrected function gives check_count_ok = 1 and check_correction_ok = 1, so locked = 1. This was not rerun as a whole.

The static phase error fell from 30.8 ps to 18.4 ps once fb came from the counter's output stage and the PFD started in reset. It lies within 0.7 ps of the held-vctrl balance of PFD and pump in both runs, so the settle run's offset is the PFD and pump's own zero-charge point. The model settles to +7 ps, and its normalised response stays within 10.4 % of the transistors' (doc/plots/lock_tt.png, from run B).

## Problems met

- **Pump ran before the loop closed.** The PFD flip-flops powered up in an arbitrary state, and UP stayed asserted until the first reference edge, which pulled vctrl 80 mV high. The deck then pulsed hold for 2 ns, which also connected vctrl to vmid and kicked it from 0.48 to 0.556 V, so the settle run showed the step and a frequency kick together (offset from −160 to −220 ps before it turned). The PFD now starts in reset as described above and hold stays low.
- **Feedback edge.** The settle run made fb from tanh(70 x) through 200 Ohm, an edge that no block makes, and the PFD's balance depends on the fb edge. fb now comes from a copy of the counter's output stage.
- **Settle run's start phase.** The model oscillator's start phase was computed from f_mid/32, the frequency at vmid, instead of the frequency at the preset vctrl. Its first edge came 120 ps late at tt, and with the output stage's 57 ps the reference came only 24 ps after the first feedback edge instead of 0.2 ns. The phase now uses the preset vctrl, and the reference is placed after the first feedback edge that a short first run finds.
- **Fitted preset off frequency.** With the fit's band and vctrl the oscillator part of vp_top ran 0.86 % slow at tt, which the check run would read as 86 ps a reference cycle. The preset corrects vctrl from one point on the whole deck's ring (see Preset).
- **Bandgap operating point.** The operating point of the whole deck did not converge with vp_bias in it. The decks first started vp_bias from .nodeset lines taken from a supply ramp of the block alone, and from .ic lines when that failed, which served at tt only. The whole deck now starts every node from the operating points of its parts (doc/notes/corner-start.md), and the preset still measures each point after 10 ns of bias settling.
- **Time step too small.** The whole deck stopped with "timestep too small" at an npn13G2 of vp_bias after a fraction of a nanosecond to a few nanoseconds, with trapezoidal steps at tt and slow and with gear at fast. The decks integrate with gear at reltol = 1e-4 and gmin = 1e-10 with KLU. A gmin of 1e-10 S leaks 50 pA from vctrl, which moves the static phase error by less than 0.01 ps.
- **Ring start.** An .ic on the ring's collectors made the operating point fail at tt, and a 0.5 mA kick stopped the fast deck. The deck unbalances the ring by 20 uA into one collector in the operating point and releases it over 100 ps, and the ring reaches full swing within 2 ns.
- **Step size at the ring's start.** At fast the whole deck and the oscillator part stopped 0.14 to 0.24 ns into their transients while the ring first reached full swing, at 6 ps steps (see Slow and fast corners). Every deck with the ring now has breakpoints every 6 ps over its first ns, which keep the step near 1 ps there.
- **Pump ratio error.** A first pump with binary-weighted mirrors of unequal finger width gave up to 5% error between UP and DN at the window ends. Every pump mirror is now built from one unit finger.
- **Stand-in ring time step.** The behavioural stand-in ring stopped with "timestep too small" at its sharp tanh edges. Its edges were softened to a 20 ps transition, which is outside the product.
- **Short first counter period.** With the bias block's mirror filter and the supply-split changes in the deck, the counter's first period after the deck started was 8 and then 24 output cycles at fast, so the first feedback edge after the loop closed (4.50 ns) was no period boundary, and the check run read 33 cycles and an offset running away (build/runs/fin_loop_fast). Placing the reference after the second edge left DN on for 8 ns with the reference held low and pulled vctrl down by 150 mV (build/runs/loop_fast_v2), and releasing freeze at 5 ns instead of 2 ns left the settle run's first-edge window without an edge at every corner (build/runs/m_loop_C). Both changes were taken out together with the circuit changes, and the committed circuits start cleanly. The fix still to make is a start that waits for a full feedback period with the PFD held in reset.

## Slow and fast corners

Before the bias start rework was merged, the fit's first ring deck (ring_mid, with vp_bias) stopped in its operating point at slow and at fast with "Transient op failed, timestep too small" at xbias.xq1 after source stepping failed (finding T2). With the rework (every node of the whole deck started from the operating points of its parts) and the fit's decks on the bias stand-in, the slow run passes the fit, the preset and the slice.

| Attempt | Corner | Command | Result | CPU |
|---|---|---|---|---|
| 1 | slow | `signoff sim signoff/volute.toml loop --corner slow --out build/runs/slow2` | fit, ring_mid: operating point, timestep too small at xbias.xq1 | 23 s |
| 2 | fast | `signoff sim signoff/volute.toml loop --corner fast --out build/runs/fast1` | the same, at xbias.xq1 | 22 s |
| 3 | slow | `signoff sim signoff/volute.toml loop --corner slow --out build/runs/slow3` | fit, preset and slice complete (below) | |
| 4 | fast | `signoff sim signoff/volute.toml loop --corner fast` at commit 8000037, every rework merged | fit complete; the preset's first point (band 12, vctrl 0.546 V) stopped 0.17 ns into its transient with 'Timestep too small' at x1.xbias.xqref, while the rail point of the same run (band 11, vctrl 1.26 V) ran and counted 31.991 | 323 s |
| 5 | fast | the same at commit 47f82d3 with the preset's transients at 3 ps steps instead of 6 ps (a copy of benches/loop.py, not committed) | the preset ran: band 12 at vctrl 0.546 V gave 3.216 GHz, and the rail point (band 11 at 1.26 V, 4.16 GHz) counted 31.991. The slice, started from the three parts' operating points, then stopped 0.24 ns into its transient with 'Timestep too small' at x1.xduty.xqdqn, a device of the duty detector | 554 s |
| 6 | fast | `signoff sim build/start12.toml start --corner fast`, a copy of benches/dev/start.toml whose command adds `--band 12 --vctrl V`, for V = 0.546, 0.5276 and 0.535 at commit f1a0f08 | 0.546 and 0.5276 V ran the slice (first edge 8.23 and 8.26 ns). 0.535 V stopped 0.241 ns into the transient at x1.xduty.xqdqn, as in attempt 5 | 200 s |
| 7 | fast | 3 ns of the whole deck at 14 points (bands 11, 12, 13 and 16, vctrl 0.50 to 0.60 V) with the loop decks' start, 6 ps steps, from a script under build/ that calls run_deck | 4 points stopped 0.14 to 0.24 ns into the transient, every one at x1.xduty.xqdqn after 'The temperature limiting function received NaN'. The preset alone (band 12, vctrl 0.546 V) stopped 0.21 ns into its first point at x1.xbias.xqref, as in attempt 4 | 380 s |
| 8 | fast | the same with breakpoints every 6 ps over the first ns (start_clock in benches/loop.py): the 4 points that stopped, 13 more, and the preset alone. Before that, breakpoints every 3 ps on the 4 points and 5 of the others | all 17 points ran 3 ns, and all 9 at 3 ps spacing. The preset ran: band 12 at 0.546 V gave 3.206 GHz, and the rail point (band 11 at 1.26 V, 4.13 GHz) counted 31.993 | 1460 s |
| 9 | fast | `signoff sim signoff/volute.toml loop --corner fast --out build/runs/fast6` at commit 6ebd58d | complete, locked = 1 (below) | 1692 s |

### The stop at fast

Every stop came 0.14 to 0.24 ns into a transient, while the ring, kicked out of its balanced operating point, first reached full swing. In that time the differential output of the buffer went from 0.4 mV to 0.26 V, and the buffer, the divider latches and the converter left their balanced points with the ring. The accepted steps before each stop were 6 ps, the limit. ngspice then printed 'The temperature limiting function received NaN' and cut the step to 7.5e-24 s without converging. The device named was xqdqn (a diode-connected level-shift device of the duty detector at 4.6 uA) in the whole deck and xqref in the oscillator part, and which points stopped followed no pattern in band or vctrl.

We read this as one Newton failure at a 6 ps step that leaves a NaN in the temperature node of a self-heating npn13G2. VBIC takes its temperature rise from the last iterate at a new time point as well, so every shorter retry starts from the NaN and fails. This is an inference from the logs and the variants below, not a trace of the iterations. The variants were run on the slice deck of attempt 6 that stopped at 0.535 V, with its transient shortened:

| Variant (fast, band 12, vctrl 0.535 V) | Span run | Result |
|---|---|---|
| as the bench (gear, 6 ps) | 0.3 ns | stops at 0.241 ns, x1.xduty.xqdqn |
| selft=0 on xqdqn alone (diagnosis only) | 3 ns | runs |
| trapezoidal integration, 6 ps | 0.3 ns | runs past the stop |
| 3 ps steps throughout | 3 ns | runs |
| breakpoints every 3 ps over the first ns | 3 ns | runs |
| breakpoints every 6 ps over the first ns | 1.5 ns | runs, 746 steps in the first ns (1.1 ps median, 3.1 ps at most) and 6 ps afterwards |

We therefore take the step at the ring's start as the cause, not a device held in saturation. The same devices run at 6 ps through 20 ns slices and ten-cycle check runs, and xqref had already been taken out of saturation before attempt 4. A shorter step over the start alone removed every stop in attempt 8. ngspice cannot change the step limit within a run, so every deck with the ring now carries a source with a breakpoint every 6 ps up to 1 ns (START_STEP and START_SPAN in benches/loop.py). ngspice cuts the step to a tenth of the spacing after each breakpoint, so the steps stay near 1 ps over the start and MAX_STEP holds afterwards. The 3 ns runs of attempts 7 and 8 took 19 to 32 s of analysis at 6 ps steps, 26 to 43 s with breakpoints every 6 ps and 38 to 59 s with breakpoints every 3 ps, so the 6 ps spacing adds about 10 s to every run with the ring. The breakpoints' effect on the tt and slow figures is in doc/notes/corner-start.md.

### Loop bench at fast

Attempt 9 ran every part (schematic, `signoff sim signoff/volute.toml loop --corner fast --out build/runs/fast6`). The loop locks at fast.

| Figure (fast) | Value | Run |
|---|---|---|
| band, vctrl_fit, vctrl_preset | 12, 0.5464 V, 0.5391 V | fit, preset |
| kvco_over_f | 0.2851 /V | fit |
| fit_error_pct | −0.21 % | preset |
| rail_band, rail_f_ghz, rail_count_error | 11, 4.132, 0.0069 | preset |
| vce_max | 1.431 V (x1.xdiv4.xqfpt) | slice |
| lv_max | 1.386 V (x1.xpfd.xmka1, missed) | slice |
| slice_span_ns | 9.30 | slice |
| locked | 1 | settle and check |
| lock_time_ns | 480 | settle |
| phase_error_ps (signed) | 17.39 (+17.39) | settle |
| balance_ps | 18.95 | balance |
| spur_dbc, ripple_mv | −71.0, 0.062 | settle |
| step_error_pct | 4.67 | settle and model |
| check_count_ok, check_correction_ok | 1, 1 | check |
| check_offset_first_ps, check_offset_last_ps | −201.3, −3.8 | check |
| power_mw | 77.04 | check |
| check_span_ns | 108.5 | check |

| Part (fast) | CPU, s |
|---|---|
| bias | 1.6 |
| fit | 92.0 |
| preset | 220.5 |
| slice (parts 4, 5 and 2) | 121.8 |
| settle | 437.6 |
| balance | 36.9 |
| model (Icarus) | 0.2 |
| check (parts 3, 3 and 1) | 780.9 |
| total | 1691.5 |

Every row of the loop bench is met at fast except loop_lv_max, which is finding T3 (1.386 V across x1.xpfd.xmka1 against 1.3 V). The static phase error lies 1.6 ps below the held-vctrl balance of PFD and pump, and the model follows the transistor step response within 4.7 %.

### Slow

Attempt 3 at slow gave band 4 at vctrl_fit = 0.667 V, where the whole deck's ring ran at 3.149 GHz (fit_error_pct 1.6 %), the rail count 31.996 (band 3 at vctrl = 1.14 V, 3.74 GHz, rail_count_error 0.004), vce_max 1.355 V (x1.xobuf.xqsqb) and lv_max 1.307 V (x1.xpfd.xmfp2, just over 1.3 V). The slice stopped at 7.7 ns. The whole run then completed:

| Figure | slow |
|---|---|
| vctrl_preset | 0.732 V |
| locked | 1 |
| lock_time_ns | 390 |
| phase_error_ps (feedback later) | 10.1 |
| balance_ps | 10.5 |
| spur_dbc | −69.2 |
| step_error_pct | 36.8 (missed) |
| check count and correction | 1 and 1, offset −201 to +27 ps |
| power_mw | 59.0 |

At slow the transistor loop settles much faster than the model. Its offset overshoots to +38 ps after 60 ns, while the model's crosses zero after 100 ns and peaks at +27 ps after 220 ns. Both runs take the same Kvco/f (0.247/V in band 4), but the model runs at the fit's own vctrl (0.667 V), where the fit measured the pump, and the transistors at 0.732 V. The pump current and the PFD's delays at the whole deck's vctrl are the first suspects. The next step is a held-vctrl pump measurement at 0.732 V at slow, compared with the fit's 62.7 and 63.4 uA at 0.667 V.
