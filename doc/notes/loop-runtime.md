# Loop run time

The transistor loop must run from the preset codes with a 0.2 ns reference step until the phase error has settled, or, where that takes more than 30 minutes a corner, in the two runs of benches/loop.py. A whole transistor run to lock (about 1.3 us at 7.6 to 9.5 s of CPU a simulated ns at tt) takes over three hours a corner, so CI uses the two-run method and `make tt-full` records the whole run outside CI.

## Budget

CI had 150 CPU minutes for every bench and corner when this was written (200 now), and the loop bench at three corners was about two thirds of it. The bench prints the CPU seconds of each of its parts (cpu_fit_s, cpu_preset_s, cpu_rail_s, cpu_settle_s, cpu_balance_s, cpu_model_s, cpu_check_s and cpu_total_s), taken from the resource usage of the runs it started, and doc/notes/ci-time.md keeps them from the last CI run (1416 to 1896 s a corner on the extracted ring, 116 CPU minutes for the whole of CI, with the quadrature run of make quad beside it for part of the time).

## What was cut

| Lever | Effect |
|---|---|
| Band and Kvco/f from the fit of volute/fit.py | the preset's band search (five points, one Kvco/f point) goes, and the preset runs one point at the fitted band and vctrl and the rail point |
| Band code + 1 is always a trial of the search | without a fit, the search no longer measures it again |
| Kvco/f from the mid-window point and one more | one point less without a fit |
| Slice stopped 1 ns after the first feedback edge | the slice ran 20 ns before |
| PFD reset by freeze or .ic | no hold pulse and no vctrl kick, so lock comes sooner, although the settle run keeps its fixed 1.3 us |
| Rail point in a deck of its own, run in the settle branch | the check run waits for one 12 ns point instead of 46 ns |
| Fitted point read after 8 ns instead of 10 ns | the point runs 12 ns instead of 16 ns |
| Lock window of 0.2 us instead of 0.3 us | the settle run ends at 1.205 us instead of 1.305 us |
| Balance sweep of 17 cycles from -40 ps at the pins instead of 21 from -60 ps | the balance run simulates 193 ns instead of 233 ns |

The ten reference cycles of the check run on the whole transistor deck are required and stay. The settle run keeps its 20 ps step limit, because a 50 ps limit moved the lock time (below).

## Settle run step limit

The settle run was repeated at tt with the preset of the earlier tt run (band 7, vctrl 0.48 V, Kvco/f 0.25/V) and two step limits, from the bench's own settle function, with the PFD started by .ic and fb from the counter's output stage. The oscillator then started with a phase error that was found afterwards, so the reference came only 24 ps after the first feedback edge and the offset moved by about 40 ps to lock, instead of 0.2 ns.

| Step limit | CPU | Static phase error | Lock time | Largest offset difference |
|---|---|---|---|---|
| 20 ps | 638 s | 15.50 ps | 210 ns | |
| 50 ps | 474 s | 15.57 ps | 360 ns | 8.2 ps |

The static phase error held, but the offset overshot 7 ps further with 50 ps steps and the lock time moved by 150 ns, so the limit stays at 20 ps.

## Runs

The machine ran 10 to 15 other simulations on its 8 cores during these runs, so CPU seconds are higher than on an idle machine (the same settle run took 498 s in the first loop's CI and 638 to 822 s here).

| Run | Simulated | tt, first loop | tt, run A | tt, run B |
|---|---|---|---|---|
| bias ramp | 25 us (bias alone) | | 2 s | 2 s |
| fit (lean block benches) | | | 159 s | 137 s |
| preset | 174 ns before, 46 ns now | 725 s | 283 s | 299 s |
| slice (with the part operating points in run B) | 20 ns before, 10 to 11 ns now | 189 s | 154 s | 252 s |
| settle, first edge and step | 1.3 us | 498 s | 822 s | 805 s |
| balance | | | 73 s | 89 s |
| model (Icarus) | 1.32 us | | 0.2 s | 0.2 s |
| check (with the part operating points in run B) | 110 ns | 862 s | 1077 s | 1024 s |
| all | | 2274 s (38 min) | 2570 s (43 min) | 2609 s (43 min) |

Run A is `signoff sim signoff/volute.toml loop --corner tt` before the bias start rework was merged (wall time 52 min), and run B the same command with `--out build/runs/tt5` after it. Before the fit was merged, the preset with the band search took 895 s of CPU at tt (five search points, one Kvco/f point, one repeated point and the rail point), which is why the fit replaces it.

At slow (`--out build/runs/slow3`, run B's state) the whole bench took 2225 s of CPU: fit 157 s, preset 250 s, slice 230 s, settle 731 s, balance 66 s and check 788 s.

## Over budget before the changes below

The bench takes 43 CPU minutes at tt on the shared machine, against 25, in both runs. The check run (42 %) and the settle run (32 %) are the two large items. The check run's ten cycles are required, so its cost falls only with a cheaper whole deck. The settle run's 1.3 us span and 20 ps step limit are set by the lock time at the low-bandwidth corner and by the accuracy check above. The next levers are the default reltol in the decks (the settle deck is small enough to check its effect on the phase error in one run) and a settle span that ends a fixed number of cycles after lock.

## Two branches after the preset

The slice and check runs need the slice's first feedback edge, and the settle, balance and model runs need only the preset. After the preset the bench therefore runs the two chains side by side, each in its own process and run folder (the settle chain in settle/ under the bench's folder, with its own copy of cells.sp), and each starts one ngspice at a time. The CPU time is unchanged, and the wall time is the fit, the preset and the longer chain (slice and check).

`signoff sim signoff/volute.toml loop --corner tt --out build/runs/tt_par` on the schematic, with four other ngspice runs on the machine, printed the same figures as the CI run of commit 7ead8f9 (locked 1, 16.67 ps, balance 16.70 ps, −69.99 dBc, step_error 10.19 %, 66.89 mW, lv_max 1.419 V) and took 15 min 14 s of wall time and 1313 s of CPU (fit 78 s, preset 123 s, slice 118 s, check 590 s, settle 362 s, balance 41 s). The CPU seconds are lower than in CI, where every core was busy, and the bench's share in CI is taken from the CI run itself (doc/notes/ci-time.md).

## Settle run tolerance

The settle deck of that tt run was run again by ngspice alone with reltol raised from 1e-4, on the same machine, and its edges read by the bench's own settling function.

| reltol | CPU | Static phase error | Lock time | Largest offset difference from 1e-4 |
|---|---|---|---|---|
| 1e-4 (bench) | 362 s | 16.67 ps | 510 ns | |
| 3e-4 | 301 s | 16.03 ps | 520 ns | 3.3 ps |
| 1e-3 | 267 s | 19.15 ps | 500 ns | 4.6 ps |

A tolerance of 1e-3 moves the static phase error by 2.5 ps, a tenth of its limit, to save 95 s a corner, and 3e-4 saves 61 s for a 0.6 ps move. With the fast corner running, the loop bench costs about 1300 to 1550 s of CPU a corner on a quiet machine, and CI inflates that by a third or more, so the whole of CI comes near its 150 minutes. The settle deck therefore runs at 3e-4 (SETTLE_RELTOL in benches/loop.py), and the other loop decks keep 1e-4. The settle figures at every corner are read at this tolerance from then on.

## Preset, settle and balance cuts

These changes leave the circuits, the check run and the settle run's step limit as they were. The reference figures are those of the CI run of commit 20d7921 (build/signoff/volute/spec/loop/{tt,slow,fast} of that run, extracted ring), whose settle and balance decks and waveforms were read again here. Trial decks were run by ngspice alone from copies of those decks, and offsets were read with the bench's own functions. The machine was shared with other simulations throughout, so we compare cost by time points, Newton iterations (ngspice's rusage, now printed in settle.log and balance.log) and simulated ns, and give CPU seconds beside them. Each change of a figure was held within the bound in the last column of the whole-bench table below, or is named where it was not.

### Preset

The check run waits for the preset, so the preset lies on the bench's critical path. The rail point (rail_band, rail_f_ghz, rail_count_error) feeds no later run. It now runs in a deck of its own (rail.sp in the settle folder) at the start of the settle branch, with its wait and span unchanged. Run alone at slow, that deck printed 3.79046 GHz and a count of 31.996, the same as the CI run's preset.

POINT_WAIT was 10 ns, because the bias was taken to settle from its start state within 8 ns at slow. The fitted point was run for 16 ns at each corner with the ring frequency read over ten periods from several start times.

| Start of the ten periods | tt | slow | fast |
|---|---|---|---|
| 6 ns | 3.15316 GHz | 3.17437 GHz | 3.18510 GHz |
| 8 ns | 3.15344 GHz | 3.17451 GHz | 3.18576 GHz |
| 10 ns (before) | 3.15368 GHz | 3.17469 GHz | 3.18592 GHz |
| 12 ns | 3.15378 GHz | 3.17476 GHz | 3.18583 GHz |

The frequency still rises by 1 to 3e-5 a ns between 8 and 12 ns at every corner, so that does not hold, and the point has not settled at 10 ns either. Reading the point from 8 ns moves vctrl_preset by 0.27, 0.21 and 0.18 mV at tt, slow and fast, within 0.5 mV, so POINT_WAIT is now 8 ns and the point runs 12 ns. A 7 ns wait would move it by 0.44 mV at tt, too close to the limit.

### Settle run

The settle run's figures are read as follows, and each sets how short the run may be:

- the lock band and the static phase error from the mean offset over the lock window at the end of the run,
- the lock decision and the lock time from the last offset outside the lock band,
- spur_dbc from the vctrl ripple over the lock window,
- step_error_pct from the first SETTLE_EDGES offsets and their mean over the lock window.

The offsets still drift by about 0.5 ps per 100 ns after lock (a tail set by the loop filter's zero), so the static phase error depends on where the window lies rather than on how long it is. Ending the run a fixed number of cycles after the offsets enter the lock band was tried on the CI waveforms, cut at earlier ends.

| End of run, window | tt | slow | fast |
|---|---|---|---|
| 805 ns, 10 cycles | +2.05 ps | +3.13 ps | +1.05 ps |
| 905 ns, 10 cycles | +1.25 ps | +1.93 ps | +0.26 ps |
| 1005 ns, 10 cycles | +0.74 ps | +1.05 ps | +0.15 ps |
| 1105 ns, 10 cycles | +0.13 ps | +0.25 ps | +0.00 ps |
| 1205 ns, 20 cycles | +0.08 ps | +0.11 ps | +0.00 ps |

The table gives the change of the signed static phase error against the 1305 ns run with its 30-cycle window. Ending at lock plus a few hundred ns therefore misses the 0.3 ps tolerance by a wide margin. The lock window is now 0.2 us (WINDOW in benches/loop.py) and the run ends at 1.205 us, with the window still starting at 1.005 us, so the lock decision keeps its meaning and SETTLE_EDGES stays 100. The whole transistor run of `--full` reads the same 0.2 us window and ends 0.1 us sooner.

spur_dbc was read by sampling the last 0.3 us of vctrl on a grid of 64 points a cycle, started at the first time point in the window. The pump's ripple edges are narrower than the grid spacing of 156 ps, so the value depended on where the grid fell. On the CI waveforms at tt a shift of the grid start by 0 to 150 ps gave -63.0 to -68.9 dBc, and at slow -63.0 to -66.8 dBc. The ripple's tone is now the product with the tone integrated over every time point (tone_amplitude in volute/measure.py, which the loop bench calls). It gives the same value within 0.15 dB over windows of 5 to 29 cycles, so the 20-cycle window loses nothing.

| Figure | tt before | tt on the same waveform, new window and tone | slow before | slow, same | fast before | fast, same |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_time_ns | 580 | 580 | 670 | 660 | 570 | 570 |
| phase_error_ps | 12.65 | 12.73 | 1.80 | 1.69 | 10.92 | 10.92 |
| spur_dbc | -66.73 | -66.09 | -63.38 | -64.62 | -65.65 | -67.00 |
| step_error_pct | 1.51 | 1.52 | 1.70 | 1.73 | 1.94 | 1.93 |
| time points | 71155 | 65724 | 69109 | 63818 | 73633 | 68029 |

The second column of each corner is the CI waveform cut at 1.205 us and read by the new code, which is what the shorter run computes from the same preset. The spur moves by up to 1.35 dB, more than 1 dB, and that change is the estimator's. Read with the integrated tone over the old 0.3 us window, the CI waveforms give -66.17, -64.68 and -67.00 dBc, so the shorter window itself moves the spur by less than 0.1 dB. The limit is -35 dBc.

The cut saves 8 % of the settle run's time points. A larger cut needs longer steps between the edges, which were tried as follows and not taken.

### Settle step limit between edges

ngspice keeps one step limit for a whole run, but it cuts the step to a tenth of the spacing after every breakpoint. A source with breakpoints only near every reference edge (edge zones) therefore keeps the steps short there, while a larger limit holds between the edges. The quadrature oscillator of the settle run cannot take long steps, because gear integration of x and y loses phase at every step (by the error constant of the second-order formula, about 3.5e-5 of the frequency at 20 ps and six times that at 50 ps). For the trials it was replaced by a phase node in feedback cycles that integrates the frequency, with fbgate = vdd/2 (1 - tanh(70 cos(2 pi theta))). The trials ran 305 ns at tt from the CI deck, and their offsets were compared with a run of the phase oscillator at a 10 ps limit over its 15 edges.

| Deck | Time points | Iterations | RMS offset difference from the 10 ps run |
|---|---|---|---|
| as in the bench (x and y, 20 ps) | 16738 | 50716 | 1.58 ps |
| phase node, 20 ps | 16731 | 50550 | 1.41 ps |
| phase node, 200 ps, no zones | 5974 | 30416 | 4.67 ps |
| phase node, 200 ps, 80 ps breakpoints from -0.5 to +0.7 ns | 7634 | 33276 | 3.02 ps |
| phase node, 100 ps, 40 ps breakpoints from -1 to +2 ns | 15247 | 50083 | 0.75 ps |
| phase node, 200 ps, 50 ps breakpoints from -0.5 to +0.5 ns and 150 ps to +2 ns | 9375 | 37109 | 0.90 ps |
| phase node, 400 ps, 60 ps breakpoints from -0.4 to +0.4 ns and 150 ps to +1.5 ns | 7671 | 33184 | 2.76 ps |

The Newton iterations fall far less than the time points, because longer steps need more iterations each and are rejected more often around the falling edges. The best trade, the sixth row, ran the whole 1.305 us at tt in 38085 time points and 152080 iterations (27 % fewer iterations than the bench's deck over the first 305 ns) and gave locked 1, a lock time of 580 ns, a static phase error of 14.08 ps against 12.65 ps and a step error of 2.13 % against 1.51 %. The static phase error moved by 1.4 ps, outside the 0.3 ps tolerance, so the edge zones were not taken. The static phase error sums the pump's net charge over many cycles, and a different time grid moves that charge by tens of aC a cycle (see the balance run below), so the settle run's step limit stays 20 ps.

### Balance run

The balance run sweeps the fb offset by 5 ps a cycle and finds where the net pump charge of a cycle crosses zero. At the three corners the zero lies between -4.4 and +16.6 ps, and the sweep ran from -60 to +40 ps at the pins. The loop bench now sweeps 17 cycles from -40 ps at the pins (BALANCE_SWEEP in benches/loop.py), which leaves about 20 ps beyond the zero on either side for the charge gain. A zero outside the sweep stops the bench with an error. The balance benches of benches/dev and benches/crossings.toml keep the full sweep, because the balance moved to -34 ps at a crossing. On the CI waveforms, the cycles of the shorter sweep give the same zero to 0.001 ps at every corner. The run simulates 193 ns instead of 233 ns.

Edge zones as above were tried in the balance deck as well (200 ps limit, 50 ps breakpoints from -0.3 to +0.5 ns and 150 ps to +1.5 ns, 15 cycles). They halved its iterations at tt (20037 against 40191) but moved the zero by +0.15 ps at tt and -0.44 ps at slow, and a finer variant moved it by +0.79 ps at slow. The charge of single cycles scatters by 40 to 70 aC about a straight line in the unchanged run too, which is 0.6 to 1 ps of offset at the charge gain of 70 uA, so the figure's numerical floor is above the 0.3 ps tolerance. The balance run keeps its 20 ps limit.

### Whole bench after the changes

`signoff sim signoff/volute.toml loop --corner tt --samples 0 --out build/runs/h1_tt_after` ran the changed bench once at tt on the extracted ring (the other blocks schematic, as in CI), with other simulations on the machine. Its fit came from the volute/fit.py of the work tree at that time, which gave the same band and vctrl_fit as the CI run and pump currents that differ in the fifth digit. The settle run starts from the new preset, so its waveform is not the CI one cut short, and the differences below include the 0.27 mV move of vctrl_preset.

| Figure | tt, CI run | tt, after | fast, CI run | fast, after | Bound |
|---|---|---|---|---|---|
| band | 10 | 10 | 15 | 15 | |
| vctrl_preset | 0.68144 V | 0.68171 V | 0.61447 V | 0.61465 V | 0.5 mV |
| rail_band, rail_f_ghz, rail_count_error | 9, 3.84333, 0.0065 | 9, 3.84333, 0.0065 | 14, 3.99106, 0.0133 | 14, 3.99106, 0.0133 | 0.1 % |
| locked | 1 | 1 | 1 | 1 | identical |
| lock_time_ns | 580 | 570 | 570 | 570 | 5 % |
| phase_error_ps | 12.65 | 12.87 | 10.92 | 10.92 | 0.3 ps |
| spur_dbc | -66.73 | -66.09 | -65.65 | -67.00 | 1 dB |
| step_error_pct | 1.51 | 1.48 | 1.94 | 2.05 | 0.5 points |
| balance_ps | 15.06 | 15.09 | 16.59 | 16.61 | 0.3 ps |
| check_count_ok, check_correction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | |
| check_offset_last_ps | 40.00 | 36.71 | -9.50 | -11.79 | |
| power_mw | 66.95 | 66.95 | 77.10 | 77.10 | |
| lv_max | 1.3056 V | 1.3055 V | 1.3692 V | 1.3694 V | |

The same command with `--corner fast --out build/runs/h1_fast_after` made the fast columns. The spur at fast moved by the estimator's 1.35 dB, as on the CI waveform. The check run's last offset moved by 3.3 ps at tt and 2.3 ps at fast, because the check run starts at the preset and 0.27 mV is a frequency step of 7.6e-5, about 0.8 ps a reference cycle. lv_max misses its 1.3 V limit in every run. The whole bench was not run at slow.

| Part | Cost before | Cost after | CPU tt, CI | CPU tt, after | CPU fast, CI | CPU fast, after |
|---|---|---|---|---|---|---|
| fit | | | 134 s | 205 s | 151 s | 163 s |
| preset, on the critical path | 46 ns simulated | 12 ns simulated | 279 s | 99 s | 378 s | 104 s |
| rail point, beside the check run | in the preset | 30 ns simulated | | 243 s | | 291 s |
| check | 110 ns simulated | 110 ns simulated | 1297 s | 1261 s | 1541 s | 1501 s |
| settle | 1305 ns, 71155 and 73633 time points | 1205 ns, 65718 and 68040 time points | 906 s | 715 s | 964 s | 881 s |
| balance | 233 ns, 40191 iterations at tt | 193 ns, 33094 and 35071 iterations | 119 s | 92 s | 132 s | 124 s |
| whole bench | | | 2737 s | 2617 s | 3166 s | 3066 s |

The settle run took 197642 and 209500 Newton iterations at tt and fast. The balance iterations before are those of the CI deck run again here at tt. At slow and fast the shorter sweep took 32290 and 35033 iterations, and gave -4.372 and +16.592 ps against -4.369 and +16.592 ps in CI (build/h1/bal, decks of the CI run with the new sweep). The fit's CPU rose with the changes to volute/fit.py and the load, not with this work. CPU seconds vary with the load by up to 40 %, so the simulated ns, time points and iterations are the measure of the cuts. The bench took 26 min of wall time at tt and 30 min at fast, set by the fit, the preset and the check run, against 34 and 40 min in CI. The preset ended 5 min after the start at both corners here, and 7 and 10 min after it in CI.

The settle run's cut is 8 % in time points and the balance run's 18 % in iterations. The preset leaves the critical path with 34 ns of its 46, about 200 s of wall time at tt. A settle run at half its cost needs a way to keep the static phase error within 0.3 ps on a time grid other than the present one, which the trials above did not find.
