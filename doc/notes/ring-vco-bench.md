# vco bench: problems met and how the bench avoids them

The vco bench (benches/vco.py) runs one ngspice session per corner. Each transient starts the ring with a current kick, and is stopped with `stop when time > t` at every point, where the script alters band or vctrl and resumes. The time step of each transient is a fiftieth of the fastest period measured so far for its bands, and never more than 5 ps. The points below each cost a run before the bench took its present form.

## Operating point under .ic at fast
With `.ic` on the stage 0 collectors, the transient operating point at the fast corner (−40 °C) went through gmin and source stepping, once ended in NaN node voltages from the self-heating network, and then ran a transient that never reached its first stop. The plain operating point converges, so the bench now starts each transient with a 0.5 mA current pulse into c0p instead of `.ic`. A pulse with 10 ps edges stopped vp_obuf on "timestep too small" at slow, so its edges are 50 ps.

## A stop set in the past
When a new transient followed a stopped one, `stop when time > t` was compared with the old transient's time, ignored, and the new transient ran to its end time with every vector saved (17 GB at fast before it was killed). The bench now issues `reset` between transients and bounds every transient at 200 ns.

## vp_div4 at large time steps
With vp_obuf and two vp_div4 as loads at tt, a transient with 8 ps steps stopped on "timestep too small" in a vp_div4 tail (`xqs2t`), after the self-heating network received a NaN. It passed at 6 ps and 4 ps. Options (rshunt, abstol, xmu) moved the failure or hid it at 8 ps but not at 10 ps, so the bench limits the step to 5 ps. This limit, not the fiftieth of a period, sets the step in the slower bands, and it makes the bench about a third slower at the slow corner.

## Thermal settling of Kvco
Self-heating gives the split a thermal part with time constants from about 2 ns to beyond 20 ns. At band 0 and tt, a step of vctrl from 0.525 V to 0.625 V moved the period by 5.00 ps within 1 ns and by another 0.62 ps over the next 26 ns, so a Kvco read 8 ns after the step was 2.5% low and one read after 1 ns about 10% low. A point started from its own operating point at the new vctrl already carries the DC power split of that vctrl and read within 1% of the value after 27 ns. The bench therefore measures each Kvco vctrl in its own transient, started at that vctrl.

## Run time
With the real loads the bench evaluates about 140 npn13G2 and 210 MOS devices at each time step, about 25 ms a step while other simulations share the machine. The bench measures one cycle at each band step and two cycles at each Kvco point. The wait after a band step is described under Run cost.

A run took about 17,000 time steps at tt before the changes under Run cost, three quarters of them in the band sweeps. The 5 ps limit sets the step in every band slower than about 4 GHz, so the CPU time grows with the period and is largest at slow. The CPU times below were taken with /usr/bin/time around `signoff sim` while the machine ran 15 to 20 simulations on 8 cores, and the earlier version of the blocks took 486 s at tt and 545 s at fast in the same conditions.

| Corner | CPU time |
|---|---|
| tt | 475 s |
| slow | 470 s |
| fast | 533 s |
| slow, −40 °C | 577 s |
| fast, 125 °C, vcc 2.375 V, vdd 1.14 V | 454 s |

## Run cost
Each transient now ends by echoing its last time point and ngspice's count of time points, and the bench logs both for every run and in total (`vco: 75.85 ns simulated in 17614 time points`). CPU seconds move by up to 40 % with the machine's load, so runs are compared by these counts. A time point costs about 23 ms of CPU, and each further transient about 2.3 s for its `reset` (1.2 s) and operating point, from `rusage` on the bench's own deck at tt.

Three changes cut the simulated time:
- After a band step that only switches in bit 0 (band 2k to 2k + 1), the bench waits 0.3 ns instead of 0.6 ns. In runs at tt with each band held 1.5 to 2.5 ns, the whole period after such a step was within 0.06 % of the band's settled period after 0.2 to 0.3 ns (16 to 17 at 0.30 V and 0.85 V, 0 to 1 at 0.30 V and 0.575 V, 30 to 31 at 0.30 V), and within 0.02 % after 0.4 ns. Steps that switch more than one bit, or a larger capacitor alone, still wait 0.6 ns, because they leave 0.05 % to 0.4 % after 0.3 ns and up to 0.15 % after 0.6 ns (2 to 4, 7 to 8 and 15 to 16, for example).
- The six Kvco transients are now two. Each of vctrl = 0.525 V and 0.625 V starts from its own operating point at band 0 and steps to band 16 and then to band 31, waiting 0.6 ns after each step, so the start-up drift and the band-step transients are common to the two vctrl points of a band. The time step of both is that of band 0, a fiftieth of its period at mid-window over 1.05, and the trapezoidal rule's error then moves bands 16 and 31 by the same fraction at both vctrl points, which cancels in Kvco/f.
- The run stops at the measured cycles plus a tenth of a period and goes on by a tenth of a period until the last crossing is in, instead of 1.35 periods and 0.4 periods. A Kvco point after a band step takes its first estimate of the period from the same band at mid-window.

| Run | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| probe, band 0 at 0.85 V | 0.68 ns, 278 | 0.67 ns, 290 | 0.68 ns, 278 | 0.63 ns, 266 |
| 0.85 V, bands 0 to 7 | 7.42 ns, 1943 | 5.89 ns, 1594 | 7.13 ns, 2169 | 5.53 ns, 1755 |
| 0.85 V, bands 8 to 31 | 28.14 ns, 5884 | 23.27 ns, 5022 | 26.27 ns, 6401 | 21.36 ns, 5381 |
| 0.575 V, bands 0 and 1 | 1.74 ns, 469 | 1.36 ns, 374 | 1.65 ns, 516 | 1.34 ns, 443 |
| 0.575 V, bands 16 and 31 | 2.75 ns, 583 | 2.65 ns, 599 | 2.45 ns, 551 | 2.20 ns, 517 |
| 0.30 V, bands 0 to 7 | 7.76 ns, 2029 | 6.40 ns, 1749 | 7.46 ns, 2265 | 5.71 ns, 1785 |
| 0.30 V, bands 8 to 31 | 30.67 ns, 6269 | 25.61 ns, 5412 | 28.25 ns, 6104 | 23.11 ns, 5161 |
| Kvco, six runs before, two after | 15.65 ns, 3416 | 9.99 ns, 2574 | 13.73 ns, 3142 | 9.08 ns, 2724 |
| Total | 94.80 ns, 20871 | 75.85 ns, 17614 | 87.62 ns, 21426 | 68.95 ns, 18032 |
| Transients | 13 | 9 | 13 | 9 |
| CPU of the command | 572 s | 615 s | 790 s | 735 s |

The CPU row is the user and system time of `signoff sim`. The runs shared the machine with one to five other simulations, and the row follows that load more than the change. Weighted by the costs above, the bench went from about 513 s to about 429 s of CPU at tt and from about 526 s to about 438 s at fast, 16 to 17 % less.

| Figure | Tolerance | tt before | tt after | fast before | fast after |
|---|---|---|---|---|---|
| fmin_ghz | 0.1 % | 1.6799 | 1.6799 | 1.9713 | 1.9713 |
| fmax_ghz | 0.1 % | 5.0845 | 5.0847 | 5.9128 | 5.9139 |
| overlap_min_mhz | 3 MHz | 224.31 | 224.71 | 274.69 | 274.48 |
| kvco_first | 1 % | 0.24304 | 0.24368 | 0.24858 | 0.24719 |
| kvco_mid | 1 % | 0.25673 | 0.25801 | 0.26427 | 0.26526 |
| kvco_last | 1 % | 0.25778 | 0.25730 | 0.26506 | 0.26503 |
| f16_mid_ghz | | 2.5618 | 2.5620 | 2.9952 | 2.9954 |
| vce_max (V) | 5 mV | 1.3313 | 1.3319 | 1.4229 | 1.4235 |
| lv_max (V) | 5 mV | 1.2 | 1.2 | 1.26 | 1.26 |

Single bands in tuning.csv moved by up to 0.09 % at tt (band 16 at 0.30 V) and 0.14 % at fast (band 4 at 0.30 V), also where their own wait did not change, because the bands before them were stepped earlier. The narrowest overlaps stay at the same band pairs (29, 27, 23 and 15 at tt, 27, 29, 23 and 30 at fast). A stop inside the measured cycles moves the period read by about 0.01 %, so bands whose wait did not change at all (band 0 at the start of a run) still moved by up to 0.02 %. The Kvco/f figures moved by up to 0.56 % (kvco_first at fast), within the 1 % they must hold.

The runs were `signoff sim signoff/volute.toml vco --corner CORNER --samples 0 --out build/runs/h3_base_vco_CORNER` before the change and `... --out build/runs/h3_new2_vco_CORNER` after, on the extracted ring. The fast run before the change was made from a copy of the project with the original bench, and printed the same figures as the last CI run. At slow only the run after the change was made (`--out build/runs/h3_new2_vco_slow`, 85.21 ns in 18647 time points), against the last CI run of the same circuits:

| Figure | slow before | slow after |
|---|---|---|
| fmin_ghz | 1.4258 | 1.4254 |
| fmax_ghz | 4.3047 | 4.3055 |
| overlap_min_mhz | 188.70 | 188.73 |
| kvco_first | 0.23918 | 0.23953 |
| kvco_mid | 0.25643 | 0.25767 |
| kvco_last | 0.25781 | 0.25738 |
| f16_mid_ghz | 2.1806 | 2.1806 |
| vce_max (V) | 1.2095 | 1.2091 |
| lv_max (V) | 1.14 | 1.14 |

The ring's own bench (`signoff sim signoff/vp_ring.toml ring --corner tt`, the probe run alone) printed fmax_ghz 5.0874 against 5.087 in the last CI run, with the same vce_max and lv_max.

The aim of 40 % less CPU is not reached. The sweeps hold 64 band steps, each a wait and a little over one period, and the waits after steps of more than one bit cannot be shortened within the tolerances above. Raising the 5 ps step limit to 6 ps would save about another 10 % with common shifts of the frequencies below 0.03 %, but 6 ps was only shown to converge at tt, so it was not taken.

## A failed operating point read as a dead ring
At fast, 125 °C, vcc 2.375 V and vdd 1.14 V the first crossing run stopped on the three Kvco points at vctrl = 0.625 V with "no full cycles", while the points at 0.525 V passed. The log shows that the ring was never simulated there. The transient operating point at 0.625 V ended in NaN from the self-heating network ("The temperature limiting function received NaN"), and dynamic gmin stepping, true gmin stepping, source stepping and the transient start all failed, so the analysis was abandoned before the kick.

Neither the ring nor the kick was short:

- A plain `op` at the same point converged, and so did the transient operating point with the sparse solver in place of KLU, or with KLU and a gmin of 1e-11 S. A larger iteration limit, larger gmin and source step counts, rshunt, another band or a vctrl of 0.6249 V did not help.
- With that gmin the crossing run measured all three points at 0.625 V within the bench's window (the Kvco/f figures under Crossings). In a separate deck of the same circuit at band 0, the ring reached its full differential swing within 1 ns of the kick at 0.525 V and at 0.85 V (205 mV and 202 mV), which is under three cycles.

The bench now sets gmin to 1e-11 S, which is 10 pA at 1 V. At tt it moved the period of a short ring run by 3.5 ppm. The sparse solver was not taken because it made the bench 22% slower. The bench also names the point whose operating point failed, instead of reporting missing cycles.

## Crossings
The bench ran at two crossings outside the three corners (`make crossings`, schematic), with the gmin above and the filtered centring DAC (doc/notes/vi-dac-filter.md), whose resistors and capacitors carry no current at any point of this bench. Every figure holds the rows of the specification there, and Kvco/f stays within 15% of 0.25/V. These runs predate the ring's 5.8 um fixed capacitors (commit 7f76de7), after which the schematic ring runs about 13 % faster, and doc/notes/crossings.md has the vco bench with the passives against the transistors on the present schematic.

| Figure | Slow, −40 °C | Fast, 125 °C, vcc 2.375 V, vdd 1.14 V |
|---|---|---|
| fmin_ghz | 1.2914 | 1.9970 |
| fmax_ghz | 3.9790 | 5.7906 |
| overlap_min_mhz | 152.5 | 276.3 |
| Kvco/f, bands 0, 16, 31 | 0.2206, 0.2317, 0.2332 | 0.2460, 0.2622, 0.2646 |
| f16_mid_ghz | 1.9946 | 3.0705 |
| vce_max (V) | 1.408 | 1.235 |
| lv_max (V) | 1.14 | 1.14 |
| CPU time | 577 s | 454 s |

## Figures after the DAC filter
The filtered centring DAC (doc/notes/vi-dac-filter.md) lowered Kvco/f by 0.4% at tt and by 1.1% at fast, and moved the frequencies by less than 0.4%. Every figure still meets its row, and Kvco/f stays within 15% of 0.25/V at every corner.

| Figure | tt, before | tt | fast, before | fast | slow |
|---|---|---|---|---|---|
| fmin_ghz | 1.5961 | 1.5959 | 1.8805 | 1.8774 | 1.3522 |
| fmax_ghz | 4.8386 | 4.8353 | 5.7121 | 5.6945 | 4.0539 |
| overlap_min_mhz | 213.8 | 212.6 | 263.8 | 259.1 | 178.8 |
| Kvco/f, band 0 | 0.2440 | 0.2431 | 0.2517 | 0.2488 | 0.2396 |
| Kvco/f, band 16 | 0.2563 | 0.2552 | 0.2645 | 0.2619 | 0.2534 |
| Kvco/f, band 31 | 0.2573 | 0.2563 | 0.2669 | 0.2637 | 0.2560 |
| f16_mid_ghz | 2.4602 | 2.4592 | 2.8983 | 2.8915 | 2.0910 |
| vce_max (V) | 1.329 | 1.332 | 1.418 | 1.424 | 1.209 |
| lv_max (V) | 1.200 | 1.200 | 1.260 | 1.26 | 1.14 |
