# Quadrature bench

benches/quad.py measures the I-to-Q spacing and the duty cycle at the output pins at 3.2 GHz after the duty trim search. It runs the blocks of vp_top that take part, connected as in analog/vp_top.sp, with vctrl forced.

| Part | Instances of vp_top | Notes |
|---|---|---|
| bias | xbias | bias core started from its own supply ramp (bias_start), ibcp and ibvm loaded by the loop bench's sink stand-ins |
| oscillator | xvi, xring | band and vctrl set by the bench |
| ring loads | xdiv4 on stage 1, xdummy on stage 3 | as in the product, so every stage sees its own load |
| outputs | xobuf, xduty | qen = 1, byp = 0, trim codes from the search, 100 fF per output pin |

The deck is a copy of volute_pll that keeps these instances and every wire estimate on a net they reach (netlist.keep_instances), so the ring nets keep c0p 25f, c1p 15f, e1p 15f and so on, and each output keeps its 10 fF. The cells come from $SIGNOFF_NETLIST, so the ring is the extracted one. Every input port of volute_pll gets a source, and a port the bench does not know stops it.

## Operating point and start

The bias core has a second, zero-current solution, so its twelve nodes start from the block's own supply ramp (bias_start) and are held by .ic through each run's operating point. Every other node, the trim sinks and their reference too, is solved afresh in each run's operating point. The ramp deck draws the same mismatch for the bias core as the whole deck (both expand xbias first), and in sample 1 the core's nodes moved by less than 0.04 mV over a run after their release.

Each run starts the ring with 20 uA on c0p, which rises 1 ps after the operating point and is released by 100 ps. The outputs reach full swing by 0.3 ns at tt, and the swing and common mode of the ring then settle with a time constant of about 0.25 ns. The step limit is 6 ps (52 steps a cycle) with trapezoidal integration, and no breakpoints are set.

Newton iteration from the initial guess fails every operating point of this deck, and dynamic gmin stepping starts afresh from zero, so .option noopiter sends each operating point straight to gmin stepping. The point is the same, and the failed attempt (about 1 s at tt) is saved.

KLU fails the operating point of a few mismatch samples at slow (5 of 30 in the run below) that ngspice's own sparse solver solves. A failed common-mode operating point, or a run that produces no time points, stops the deck, and the bench then runs the whole search again with the sparse solver and prints sparse_solver = 1. The second deck takes the flip points of the first where its sweep ran without an error. In samples 3 and 17 the common-mode operating point itself failed with KLU and the sweep went on to read 0 V, so there the second deck sweeps again.

## Frequency

The band and vctrl start from the extracted ring's points at 3.2 GHz (8 and 0.41 V at tt, 5 and 0.47 V at slow, 13 and 0.40 V at fast). Each of the two transfer runs measures the period over its averaging window and moves vctrl by ln(3.2 GHz × T) / (Kvco/f), with Kvco/f = 0.25 /V for the first step and the slope between the two runs for the second. Where a step would take vctrl out of the window (0.30 to 0.85 V), the band moves by one and vctrl by the 4 % of a band step. The final and check runs keep the last vctrl, and f_ghz is measured over the final run's five cycles.

## Trim search

The logic (rtl/vp_trim.sv) runs successive approximation from code 32, MSB first, and a high comparator output (duty above 50 %) clears the trial bit. It waits 160 ns a step, because two parts of the circuit settle slowly:

- The trim sinks' gates and their reference node vtn settle over tens of ns after a code step, because each bit moves up to 0.45 pF of gate between ground and vtn, and vtn is held only by a diode of a few uA.
- The comparator resolves a one-code input (about 2 mV of averaged difference) slowly, because its OTA drives about 100 fF with a fraction of a uA.

At 3 to 5 s of CPU a simulated ns, 160 ns a step would cost about an hour a run, so the bench splits each decision into what settles and what decides:

- Each run starts from its own operating point, which solves the trim sinks, their gates and vtn at its codes, as after the logic's wait.
- The detector's averaging network is a linear RC, so after the wait its difference equals the difference of the output means over whole periods. The transfer runs measure the means of ip, in, qp and qn over two whole periods of their own pair from 1.0 ns on, the check run from 0.75 ns and the final run over five periods from 1.0 ns, and each compares the difference with the comparator's flip point. A mean is the trapezoidal integral of the output between the pair's two crossings, read by interpolation at each crossing, over their spacing.
- The flip point is measured once from vp_duty's own outputs. The averaging nodes are tied through 100 Ohm to the common mode of their pair at code 32, a DC sweep moves the p side from -12 to +12 mV in 0.1 mV steps (a twentieth of a code), and the flip point is where dutyi or dutyq crosses vdd/2. A DC analysis takes no .ic, so the bias core is held by sources through that operating point and sweep.

One run a bit would cost seven runs a search. The averaged difference is close to linear in the code, so the bench measures it at codes 24 and 40 (both outputs in the same run), runs the logic's search on the line through the two points, and then reads the decision on both sides of the result:

1. A final run at the codes found, whose averaged difference must lie at or below the flip point.
2. A check run at both codes plus one, whose difference must lie above it.

Where either disagrees, the code moves by one towards the side that the transistors read, and the round repeats, three rounds at most. A code moved down is already checked by the final run at the old code, so only a code moved up needs a new check run. A decision within 0.15 code of the flip point stands on either side, because the check run moves the other output's code as well, and that alone moved a run's averaged difference by 0.27 mV (0.13 code) at tt. A search that still disagrees after three rounds stops the bench. trim_end_code is 1 when a final code is 0 or 63, trim_rounds counts the rounds and runs counts the transient runs.

The bench decides the higher bits on the measured line, where the logic decides every bit on the transistors. Where the trim DAC's steps are monotonic, both end on the same pair of codes either side of the flip point. A step that goes backwards (mismatch at the MSB carry) could leave the logic one step away from the bench's result, and no run has compared the two on such a sample.

tests/test_quad_bench.py runs the search and the check in ngspice's own control language. The search is compared with a Python copy of the successive approximation on the same lines, and the check is given codes it must move (a final run above the flip point, a check run below it) as well as codes it must keep. The means are checked on pulse sources of known duty, and the flip point on ideal comparators that flip inside the sweep and outside it, where the bench must stop.

The split into settled runs was checked once at tt, with an earlier version of the bench in which every trial ran 160 ns from its own operating point and the comparator outputs were read at its end, as the logic reads them. In four trials (codes 32, 16, 24 and 28) dutyi and dutyq after 160 ns agreed with the decision that the flip point gives on the same trial's means, including code 32, where I was 0.09 code above the flip point. The means after 160 ns were about 10 % smaller than 1 to 2 ns after the start (-6.3 mV against -7.1 mV on I at code 28), which moves a decision only within a tenth of a code of the flip point. The slow part of that change was not traced. The run stopped at signoff's 30-minute bound after those four trials, so it gave no final figures.

## Measurement

The final run writes the pins ip, in, qp and qn over five cycles from 1.0 ns, with at most 6 ps between points. iq_error_deg is the larger magnitude of the rising-edge and falling-edge spacing errors from 90 degrees (measure.iq_spacing), each measured apart, and duty_error_pct the worse distance of I or Q from 50 % (measure.duty_cycle at the differential zero crossing). vce_max and lv_max are the worst npn13G2 Vce and sg13_lv terminal voltage over every run of the search, bounded by the rows quad_vce_max and quad_lv_max of signoff/volute.toml. cpu_s is the CPU time of every ngspice run that the bench started.

## Results

Extracted ring with the other blocks as schematics, from `signoff sim signoff/volute.toml quad --corner C --samples 0` at tt and fast and `--corner slow --samples 30 -j 7` (build/runs/q7-tt, q7-fast and q7-mc, bench of commit ac1f1ac). The present bench's figures at the three corners and in samples 1 to 8 are under Run time. The three corners ran side by side, and the 30 samples seven at a time on the 8-core machine.

| Figure | tt | slow | fast |
|---|---|---|---|
| iq_error_deg (rising, falling) | 0.100 (−0.090, +0.100) | 0.647 (+0.647, −0.503) | 0.327 (+0.291, −0.327) |
| duty_error_pct (I, Q duty) | 0.296 (49.704, 49.758) | 0.330 (49.991, 49.670) | 0.174 (49.996, 49.827) |
| trim_i, trim_q, trim_end_code | 31, 31, 0 | 32, 31, 0 | 32, 31, 0 |
| comparator flip points I and Q, mV | −0.05, −0.05 | −0.004, −0.004 | −0.05, −0.05 |
| f_ghz (band, vctrl) | 3.200 (8, 0.410 V) | 3.200 (5, 0.471 V) | 3.199 (13, 0.397 V) |
| vce_max, lv_max (V) | 1.385, 1.219 | 1.354, 1.168 | 1.475, 1.278 |
| trim_rounds, runs | 1, 4 | 1, 4 | 1, 4 |
| cpu_s | 97 | 106 | 86 |

The rows quadrature and duty are met at every corner. At each corner the averaged difference at code 32 lies within a tenth of a code of the flip point, so the search ends on 31 or 32, depending on effects far below a code. When I and Q end one code apart, their edges move by about 0.25 % of a period in opposite senses, which is the 0.3 to 0.65 degree spacing error at slow and fast. The flip points at tt and fast sit at the midpoint of one 0.1 mV step of the sweep, the resolution of its linear interpolation there.

### Mismatch at slow

All 30 samples gave figures, 28 of them in one round. Samples 3, 7, 12, 17 and 26 ran with the sparse solver.

| Sample | I-to-Q error, rising and falling, deg | duty of I and Q, % | trim_i, trim_q | flip points I and Q, mV | f_ghz | cpu_s |
|---|---|---|---|---|---|---|
| 1 | +0.66, -0.15 | 49.80, 49.57 | 34, 32 | +0.85, -2.15 | 3.2007 | 124 |
| 2 | +3.80, +1.58 | 49.57, 48.95 | 34, 35 | +0.19, -2.45 | 3.2006 | 138 |
| 3 | -1.43, +0.47 | 49.82, 50.35 | 25, 33 | -1.95, -0.06 | 3.2000 | 205 |
| 4 | +3.55, +3.43 | 50.55, 50.52 | 30, 25 | -1.15, +0.55 | 3.2004 | 124 |
| 5 | +2.93, +2.98 | 49.53, 49.54 | 34, 34 | -1.98, -1.33 | 3.2009 | 126 |
| 6 | +1.46, +5.10 | 49.42, 50.43 | 36, 27 | +0.12, -0.85 | 3.2036 | 119 |
| 7 | -6.59, -6.60 | 49.73, 49.73 | 29, 29 | -2.65, -1.15 | 3.1999 | 161 |
| 8 | +4.21, +1.44 | 50.80, 50.03 | 28, 27 | +0.25, +0.43 | 3.2001 | 124 |
| 9 | +3.80, -0.23 | 50.36, 49.24 | 27, 32 | -0.55, -3.25 | 3.2000 | 120 |
| 10 | -3.06, -5.45 | 49.84, 49.18 | 32, 30 | -1.05, -1.15 | 3.2000 | 119 |
| 11 | +0.38, -2.99 | 50.35, 49.42 | 34, 31 | +1.95, -3.22 | 3.2005 | 129 |
| 12 | +0.70, +2.48 | 50.12, 50.61 | 30, 30 | +0.60, +3.25 | 3.2005 | 193 |
| 13 | +3.95, +0.44 | 50.21, 49.23 | 33, 27 | +1.65, -3.55 | 3.2003 | 101 |
| 14 | -4.41, -3.04 | 50.23, 50.61 | 24, 35 | -1.16, +4.07 | 3.2003 | 109 |
| 15 | -2.27, +0.59 | 49.51, 50.30 | 31, 30 | +0.56, -2.75 | 3.2001 | 112 |
| 16 | +4.54, +3.49 | 49.63, 49.33 | 33, 32 | -1.28, -1.75 | 3.2003 | 135 |
| 17 | +3.93, +0.94 | 49.98, 49.15 | 26, 36 | -1.04, +0.35 | 3.2008 | 240 |
| 18 | +1.01, +6.42 | 48.67, 50.16 | 41, 27 | +2.76, -2.05 | 3.1767 | 154 |
| 19 | +3.62, +6.24 | 49.15, 49.88 | 40, 36 | +2.42, +2.85 | 3.2003 | 105 |
| 20 | -3.28, -0.52 | 49.00, 49.76 | 27, 29 | -7.15, +1.85 | 3.2004 | 113 |
| 21 | +3.94, +2.57 | 49.89, 49.51 | 33, 29 | +1.71, -2.15 | 3.2004 | 130 |
| 22 | +4.43, +3.44 | 49.77, 49.49 | 37, 25 | +1.45, -1.35 | 3.1992 | 112 |
| 23 | -0.02, -1.28 | 49.51, 49.15 | 32, 30 | -0.65, -0.16 | 3.2001 | 105 |
| 24 | -3.44, -2.55 | 50.01, 50.27 | 37, 32 | +1.55, +3.25 | 3.2001 | 117 |
| 25 | +1.31, +1.36 | 50.14, 50.15 | 32, 27 | +2.95, -0.43 | 3.2004 | 115 |
| 26 | -0.31, +0.82 | 49.55, 49.86 | 35, 31 | +1.15, +0.15 | 3.2004 | 172 |
| 27 | +2.41, +4.39 | 50.26, 50.81 | 32, 30 | +1.95, +0.65 | 3.2004 | 100 |
| 28 | +4.29, +0.56 | 50.30, 49.27 | 26, 30 | -0.07, -1.85 | 3.2005 | 153 |
| 29 | -3.22, -0.24 | 49.23, 50.06 | 38, 31 | +1.27, +1.25 | 3.2002 | 121 |
| 30 | -0.22, +2.00 | 49.93, 50.55 | 28, 33 | +0.06, +5.65 | 3.2005 | 120 |

- quadrature_mismatch fails in 20 of the 30 samples, worst 6.60 degrees (sample 7), median 3.80 degrees.
- duty_mismatch is met by every sample, worst 1.33 % (sample 18), median 0.61 %.
- The skew that the duty trim cannot reach, half the sum of the rising and falling errors, has a mean of +0.91 degree and a standard deviation of 2.84 degrees over the samples. The plan's budget gave mismatch 1.5 degrees at three standard deviations, so the ring's stages 0 and 2 and the two buffer paths match about five times worse than planned. Their devices are Nx=1 npn13G2, each with the kit's independent 10 % area error. Sample 7 is almost pure skew (−6.59 and −6.60 degrees), with both duties within 0.3 % of 50 %.
- The comparator flip points reach 7.2 mV (sample 20, I), inside the sweep's ±12 mV.
- Sample 18 ran 0.7 % below 3.2 GHz in band 6, the only sample whose frequency search ended more than 0.1 % away.

A fix needs larger or more devices in the ring's and the buffer's signal paths, or an I-to-Q detector and a skew trim besides the duty trim. Neither is built, so the row stands in signoff/pending with these figures.

The duty after trim is further from 50 % than the detector's offset explains, as in the earlier runs below. The detector averages each single-ended output, so a static difference between the two outputs of a pair is trimmed as if it were duty. This is the likely main cause, but no run has separated it from the comparator's offset and the mean-to-crossing relation of each pair's edges.

## Run time

A run of the bench holds the common-mode operating point, the comparator sweep (an operating point and 241 points) and four transient runs, each from its own operating point: the transfer runs at codes 24 and 40, the final run and the check run. Every operating point goes through dynamic gmin stepping, at 4 to 7 s at tt and about 8 s at fast under load, and the sweep needs it twice (at its first point and where a comparator flips). These parts cost the same whatever the length of the runs. The transients are the rest, nearly all device evaluation.

| Step of the search | Runs | Simulated span |
|---|---|---|
| comparator sweep | operating point and 241 points | |
| transfer runs at codes 24 and 40 | 2 | 1.875 ns each |
| final run | 1 a round | 2.94 ns |
| check run | 1, and 1 in each later round that moved a code up | 1.625 ns |

### Shorter runs

The runs were shortened without a change to any circuit or to the method:

- The breakpoint every 6 ps over the first 0.3 ns is gone. ngspice cuts the step to a tenth after each breakpoint, so this clock held 239 of the 522 time points of a 2.0 ns run. Without it the pair means over two periods from 0.9 ns on agreed within 0.01 mV with those of the clocked run (tt at code 32, fast at code 24), and no run of the corners or of samples 1 to 8 stopped.
- The check run averages from 0.75 ns (1.0 ns before), because it reads a decision only and the ring's swing and common mode settle with about 0.25 ns. The transfer runs keep 1.0 ns, because they also step vctrl. From 0.75 ns they read the period 0.015 % long, which left the final run 0.03 % above 3.2 GHz and moved iq_error_deg by up to 0.05 degree in the samples.
- Each transfer and check run stops 0.8 period after its averaging window (1.2 before). The window then fits down to 10 % below 3.2 GHz, and the first transfer run ran as low as 2.90 GHz over the 33 runs of the last CI run.
- The final run measures five cycles (six before) and stops at the end of its window (0.1 ns later before). On the 33 final runs of the last CI run, five cycles from 1.0 ns moved iq_error_deg by at most 0.019 degree and duty_error_pct by at most 0.007 % against six. Four cycles moved iq_error_deg by up to 0.037 degree, and every window start from 0.75 to 0.9 ns by up to 0.054 degree, because the spacing still drifts by a few hundredths of a degree over the first ns.
- Every operating point goes straight to gmin stepping (.option noopiter), which saves about 1 s each (see Operating point and start).
- Where KLU fails, a failed common-mode operating point stops the first deck before the sweep, and the second deck takes what the first deck measured without an error (see Operating point and start). The first deck of sample 3 cost 15 s instead of 36 s.

The counts below do not depend on the load. Before is the bench of commit 6d943b2 and after the present one, at tt and fast from build/runs/h2_base_tt, h2_base_fast, h2_v3_tt and h2_v3_fast, and in sample 1 at slow from h2_base_s8 and h2_v3_s8.

| Run | Simulated ns | Time points | Newton iterations at tt | at fast | in sample 1 at slow |
|---|---|---|---|---|---|
| transfer at 24 | 2.00 / 1.88 | 522 / 331 | 1982 / 1386 | 2419 / 1802 | 1856 / 1300 |
| transfer at 40 | 2.00 / 1.88 | 522 / 331 | 1983 / 1388 | 2413 / 1818 | 1855 / 1291 |
| final | 3.35 / 2.94 | 747 / 509 | 2996 / 2187 | 3730 / 2839 | 2786 / 2030 |
| check | 2.00 / 1.62 | 522 / 289 | 1981 / 1200 | 2424 / 1878 | 1846 / 1119 |
| all four | 9.35 / 8.32 | 2313 / 1460 | 8942 / 6161 | 10986 / 8337 | 8343 / 5740 |

The time points fall by 37 % and the Newton iterations by 31 % at tt and slow and by 24 % at fast, where the ring's start without the short steps costs more iterations a point there.

CPU time moves by up to 40 % with the machine's load, and other work shared the machine throughout, so each comparison below ran the earlier bench (commit 6d943b2 with only the solver-count lines added) and the present one side by side, started together on the same corner's header and netlist (build/runs/h2_pair).

| Run | CPU before, s | after, s | Change | Common-mode point and sweep, s | Operating points of the four runs, s | Transients, s |
|---|---|---|---|---|---|---|
| tt | 102.8 | 77.4 | -25 % | 10.7 / 11.0 | 22.6 / 20.1 | 62.1 / 39.1 |
| fast | 156.1 | 123.4 | -21 % | 26.1 / 24.2 | 35.0 / 30.3 | 86.6 / 61.1 |
| slow | 124.3 | 189.7 | +53 % | 14.0 / 13.5 | 34.5 / 43.5 (sparse deck) | 67.5 / 59.5 (sparse deck) |
| slow, sample 3 (sparse solver in both) | 183.5 | 157.5 | -14 % | | | |

The aim of 35 % less CPU a run is not reached. The transients fell by 37 % at tt and 29 % at fast, but the operating points and the sweep, about 35 s at tt and 55 s at fast under this load, stay as they were and are now 40 to 45 % of a run. Their cost is gmin stepping from zero at every operating point and at the comparator's flip. With the sparse solver the operating points alone take 9 to 17 s each, so a sample that needs it gains least. The slow corner fell back to the sparse solver in its final run (below): its KLU deck ran the sweep and both transfer runs and failed the final run's operating point (80 s), and the sparse deck then ran the search again from the sweep's flip points (108 s).


### Figures before and after

Before is the CI run of commit 20d7921 (doc/notes/ci-time.md), whose bench computes as that of commit 6d943b2, and after is the present bench, from `signoff sim signoff/volute.toml quad --corner tt --samples 0 --out build/runs/h2_v3_tt`, the same at fast (h2_v3_fast) and `--corner slow --samples 8 -j 2 --out build/runs/h2_v3_s8`, all on the extracted ring. Every sample carries the seed of its number in both, so the samples are the same draws.

| Run | trim_i, trim_q | iq_error_deg | duty_error_pct | f_ghz | sparse_solver |
|---|---|---|---|---|---|
| tt | 31, 31 / 32, 31 | 0.100 / 0.418 | 0.296 / 0.235 | 3.1999 / 3.2004 | 0 / 0 |
| slow | 32, 31 / 32, 32 | 0.647 / 0.137 | 0.330 / 0.027 | 3.2003 / 3.2002 | 0 / 1 |
| fast | 32, 31 / 31, 31 | 0.327 / 0.126 | 0.174 / 0.236 | 3.1986 / 3.1987 | 0 / 0 |
| slow, sample 1 | 34, 32 / 34, 32 | 0.657 / 0.641 | 0.430 / 0.426 | 3.2007 / 3.2008 | 0 / 0 |
| slow, sample 2 | 34, 35 / 34, 35 | 3.802 / 3.826 | 1.054 / 1.064 | 3.2006 / 3.2006 | 0 / 0 |
| slow, sample 3 | 25, 33 / 25, 33 | 1.430 / 1.404 | 0.351 / 0.344 | 3.2000 / 3.1999 | 1 / 1 |
| slow, sample 4 | 30, 25 / 30, 25 | 3.555 / 3.520 | 0.551 / 0.546 | 3.2004 / 3.2003 | 0 / 0 |
| slow, sample 5 | 34, 34 / 34, 34 | 2.984 / 3.007 | 0.470 / 0.474 | 3.2009 / 3.2009 | 0 / 0 |
| slow, sample 6 | 36, 27 / 36, 27 | 5.099 / 5.099 | 0.581 / 0.583 | 3.2036 / 3.2034 | 0 / 0 |
| slow, sample 7 | 29, 29 / 29, 29 | 6.596 / 6.605 | 0.274 / 0.274 | 3.1999 / 3.1998 | 1 / 1 |
| slow, sample 8 | 28, 27 / 28, 28 | 4.212 / 3.564 | 0.802 / 0.806 | 3.2001 / 3.2000 | 0 / 0 |

Seven of the eight samples, samples 3 and 7 with the sparse solver among them, end on the same codes, with iq_error_deg within 0.035 degree and duty_error_pct within 0.010 % of before. vce_max and lv_max moved by less than 0.1 mV, and every run needed one round.

At the three corners and in sample 8 one output ends one code away. In each, the averaged difference at the disputed code lies within 0.15 code of the flip point in both benches, where by the bench's own rule either code stands:

| Run | Output and code | Before, mV from the flip point | After | mV a code |
|---|---|---|---|---|
| tt | I at 32 | -0.014 (check run) | +0.026 (final run) | 1.83 |
| slow | Q at 32 | -0.000 (check run) | -0.014 (final run) | 2.48 |
| fast | I at 32 | +0.052 (final run) | +0.008 (check run) | 1.42 |
| sample 8 | Q at 28 | -0.354 (check run) | -0.264 (final run) | 3.15 |

In sample 8 both benches read Q at code 28 below the flip point and at 29 above it, so the logic ends on 28 as the present bench does, where the trim DAC's steps there are monotonic. The line before had predicted 27 and the check let it stand. A code step moves the I-to-Q spacing by 0.3 to 0.65 degree, which is the whole change in those four rows. Run with the codes held at the earlier result (search lines followed by the earlier codes, build/runs/h2_pair/forced_*), the present bench gives 0.094 degree and 0.284 % at tt, 0.651 degree and 0.331 % at slow and 0.325 degree and 0.175 % at fast, within 0.006 degree and 0.012 % of before.

At slow the final run at codes 32 and 32 failed its operating point with KLU in both runs of the present bench (vctrl 0.47108 V), so the whole search ran again with the sparse solver and the corner cost more than before (163 s in h2_v3_s8). The earlier bench held to codes 32 and 32 passed with KLU at vctrl 0.47104 V (build/runs/h2_pair/baseforced_slow, iq_error_deg 0.137), as did a state of the present bench that averaged from 0.75 ns in every run (vctrl 0.47226 V) and the present bench held to 32 and 31 (forced_slow). KLU's failure thus hangs on details far below what the figures resolve, as in the five samples of the 30 that needed the sparse solver before.

### Runs

- Before, counts and figures: `signoff sim signoff/volute.toml quad --corner C --samples 0 --out build/runs/h2_base_C` for tt, slow and fast, and sample 1 in build/runs/h2_base_s8, with the bench of commit 6d943b2 and only the solver-count lines added. The later samples in h2_base_s8 ran intermediate states of the bench and are not used. The figures of samples 1 to 8 come from the CI run of commit 20d7921.
- After: `signoff sim signoff/volute.toml quad --corner tt --samples 0 --out build/runs/h2_v3_tt`, the same at fast (h2_v3_fast), and `signoff sim signoff/volute.toml quad --corner slow --samples 8 -j 2 --out build/runs/h2_v3_s8`, with the present bench (its one later change is a comment).
- Side by side and with the codes held: build/runs/h2_pair, both benches run directly with the environment that signoff sets, on the header and netlist of the signoff folders above.
- The ring is the extracted one in every run. The 30 samples were not rerun, and neither was CI.

## Earlier runs

The version of commit 7f9daf0 ran seven trials of 2.3 ns and a final run of 4.2 ns, each from an operating point with every node held by .ic and set by .nodeset, and cost 220 to 880 s a run. The held operating points were 35 to 42 s each, and the breakpoints over each run's first ns doubled its time points.

The version of commit 93cd15c gave on the extracted ring 0.167, 0.036 and 0.174 degrees and 0.063, 0.051 and 0.204 % of duty error at tt, slow and fast, and over the mismatch samples at slow a worst 8.05 degrees (16 of the 24 samples that gave figures missed the row) and a worst 1.01 % of duty. Six samples gave no value then: one detector offset beyond that version's ±4 mV sweep, two start-state operating points and three untraced ngspice errors. The skew had a standard deviation of 2.8 degrees then as now.

The schematic ring (commits 3eaa08d and 4146f60) gave 0.08 to 0.93 degrees and 0.02 to 0.39 % at the three corners, and over eight mismatch samples at slow 3.02, 4.37 and 6.68 degrees in three of them, with a worst duty error of 1.44 %.

## Design failures met on the way

- A step limit of 12 ps while the detector's average settled, with breakpoints every 6 ps only where the ring was measured, stopped tt with 'Timestep too small' at x1.xbias.xqref, x1.xvi.xqfa or x1.xbias.xq1, 0.4 to 4 ns after a change to the coarse step, whether the trim code stepped there or not. With 6 ps throughout the same deck ran. The bench keeps 6 ps, and a coarse step is not used anywhere.
- With the first version's single transient (code steps within the run, average loaded onto the detector's capacitors through 100 Ohm, comparator read 1.5 ns later), the search at tt ended at codes 3 and 0 with duty 45.1 % and 44.5 %. The comparator held its previous state for inputs up to nine codes, and the averaged difference lagged each code step by several codes. This led to the split of each decision described above.
- meas avg over a window bounded by I's crossings read the Q means 1.8 mV (about one code) off at tt, because the part steps at the window's ends carry Q at full swing. Each pair is now averaged between its own crossings, where its outputs sit at mid-swing, and I and Q then agreed to 0.1 mV at tt.
- The operating point failed at slow and fast when only the bias core was held ('Transient op failed' after gmin and source stepping), as the loop bench had found for decks with the detector. Nodesets on every node from the two parts' operating points mended fast. At slow the first operating point then converged by source stepping with a gmin of 1e-11 S (1e-10 S failed), but the trials' operating points each took about 2.5 minutes, and from the third trial on they failed ('Transient solution failed'), so the trials read no means (`signoff sim signoff/volute.toml quad --corner slow` at commit 02bb6e8, stopped). Holding every node but the trim sinks by .ic mended the trials, at 35 to 42 s an operating point. The bench of commit ac1f1ac holds the bias core alone again, which converges at every corner and in every sample since the kick left the operating point and the sparse solver stands in where KLU fails (below).
- In sample 3 of the first mismatch run at slow the loop bench's oscillator part (bias, V-to-I, ring, both vp_div4 and the buffer) failed its operating point after gmin and source stepping, so the sample gave no value. A gmin of 1e-11 S or trapezoidal integration in that part deck did not help. The detector part and a part of bias, V-to-I, ring and both vp_div4 alone converged in that sample, and the bench then started from those two.
- In sample 8 of the same run the ring ran at 3.07 GHz in band 4 at the preset's 0.73 V, and vctrl stopped at the window's top (0.85 V) at 3.152 GHz, 1.5 % low. The bench moves the band by one where a correction would take vctrl out of the window (BAND_STEP, 4 % a band), and uses the default slope for the next correction. Run by hand in build/runs/s8band with sample 8's header and netlist at commit 70e00b1, the sample moved to band 3 and ran at 3.1968 GHz with vctrl at 0.674 V, and gave 0.29 degree (rising -0.29, falling -0.25), duty 49.57 % and 49.58 % (codes 35 and 33), vce_max 1.375 V, lv_max 1.171 V and 688 s of CPU.
- A bisection of operating points with the averaging nodes held near balance, in place of the DC sweep, did not converge at slow within three minutes of dynamic and true gmin stepping, as the detector's own bench had found at tt (doc/notes/duty-detector.md). The DC sweep stays.
- With the bias core alone held, the first transfer run's operating point failed in samples 12 and 17 at slow after gmin and source stepping. The 20 uA kick on c0p was on at time zero, so it acted in the operating point, near the ring's balance. With the kick rising 1 ps after the operating point both samples converged. Nodesets in place of the bias core's .ic failed samples 1 and 17, and .ic on the ring's sixteen ports (balanced, or at a full-swing pattern) failed sample 1 too.
- In sample 3 at slow the operating point failed with KLU even without the kick, ending with a time step too small at the bias core's x1.xbias.xq1. A gmin of 1e-10 or 1e-12 S, rshunt of 1e8 Ohm or code 32 in place of 16 did not help, and ngspice's sparse solver converged. The bench falls back to that solver for the whole search (see Operating point and start).
- The first line of the search went through codes 16 and 48. Over the 30 samples at slow its prediction near the result was off by up to 4.4 mV (1.7 codes, sample 14), from the curvature of the trim's transfer and its steps at the carries, and 13 samples needed a second or third round (`signoff sim signoff/volute.toml quad --corner slow --samples 30 -j 6`, build/runs/q6-mc, 5380 s of CPU). With codes 24 and 40, and a code moved down checked by the final run at the old code, two samples needed a second round and the run took 3995 s (build/runs/q7-mc).
- meas avg between a pair's own crossings still left out the part steps at both ends, because this ngspice integrates from the first time point after from= to the last before to=. The span was then not a whole number of periods. On the same waveform at fast (code 24, two periods from 1.05 ns) it read the difference of I as -11.90 mV against -11.28 mV from the integral, and the error moved with the time points, so every change of the steps moved the decisions near the flip point. Over the final run's six periods it had been at most 0.11 mV in the 11 runs checked. The means are now integrated (integ, and meas find at each crossing).
- A coarse sweep in 1 mV steps followed by a fine sweep over each bracket cost more than the single sweep. Each fine sweep starts from an operating point within 1 mV of the flip, where gmin stepping is slow (34 s for the operating points and sweeps at fast, against 26 s). Most of the sweep's cost is its two gmin episodes: at fast, steps of 1 mV took 12.9 s against 21.5 s for steps of 0.1 mV.
- itl2 = 200 stopped the common-mode operating point at fast (every kind of stepping failed), and gminfactor = 100 did not shorten the operating points.
- meas reads no crossing in a sweep's first step. An ideal comparator that flips at -11.93 mV read -12.85 mV, which the bench now rejects as outside the sweep.
