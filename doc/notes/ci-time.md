# CI time

## Latest run

The last run is `.ci/run` in a clean clone of commit 0c75a15, which changes only documents against 7d267f1, with an empty HOME and nothing else on the machine, timed by `/usr/bin/time -v`. It passed (rc 0) in 16 min 59 s of wall time and 6694 s of CPU (6624 s user, 70 s system), 112 CPU minutes against the budget of 200, with the same verdicts as the run of 7d267f1. The run of commit 9bb4c4c earlier the same day on the same machine, timed by the shell, took 19 min 41 s and 126 CPU minutes, and printed the same four missed figures.

| Bench | CPU, s | Share | Notes |
|---|---|---|---|
| loop | 2819 | 42 % | 917, 844 and 1058 at tt, slow and fast; check runs with their detector, oscillator and pump parts 443, 384 and 529; settle 244, 237 and 258 |
| quad | 1220 | 18 % | 33 runs |
| flow | 778 | 12 % | 261, 259 and 258 |
| vco | about 649 | 10 % | run folders' wall time, 186, 215 and 248 s |
| model | 406 | 6 % | 133, 124 and 149 |
| jitter | 306 | 5 % | 62, 130 and 114 at tt, slow and fast |
| faults, pd, logic, ramp | about 123, 74, 125 and 46 | 5 % | signoff's fault time, the ngspice CPU of pd and ramp, and the logic's run folders' wall time |
| vp_ring, layout, tests, installs | the rest, about 148 | 2 % | |

The bench figures are the CPU lines of each run folder's command.log, except where the table says wall time. The spec group of volute took 874 s of the wall time.

## Run of commit 7d267f1

The run is `.ci/run` in a clean clone of commit 7d267f1 (commit a2e081d below, with the spur fit's minimum edge count for a straight line kept at eight and notes changed), with an empty HOME and nothing else on the machine. It passed (rc 0) in 19 min 37 s of wall time and 7571 s of CPU (7492 s user, 79 s system), 126 CPU minutes against the budget of 200, with the same verdicts and figures as the run of a2e081d. The same decks took 22 % more CPU than 40 minutes before, which is the machine's own variation.

| Bench | CPU, s | Share | Notes |
|---|---|---|---|
| loop | 3249 | 43 % | 1052, 968 and 1229 at tt, slow and fast; check runs 520, 469 and 640; settle 300, 275 and 313 |
| quad | 1531 | 20 % | 33 runs |
| flow | 901 | 12 % | 303, 301 and 297 |
| vco | about 603 | 8 % | run folders' wall time, 229, 190 and 184 s |
| jitter | 281 | 4 % | 59, 114 and 108 at tt, slow and fast |
| model | about 202 | 3 % | run folders' wall time |
| faults, pd, logic, ramp | about 166, 128, 136 and 83 | 7 % | signoff's fault time and run folders' wall time |

The spec group of volute took 989 s of the wall time.

## Run of commit a2e081d

The run below is `.ci/run` in a clean clone of commit a2e081d, with an empty HOME and nothing else on the machine, timed by `/usr/bin/time -v`. It passed (rc 0) in 15 min 43 s of wall time and 6191 s of CPU (6123 s user, 68 s system), that is 103 CPU minutes against the budget of 200 and 15.7 minutes against the aim of 30. Against the run of commit d75f793 below it adds the logic's flow (three identical runs), the check run's spur reading, the model bench's committed-set row and the logic bench's new cases, and its analog circuits are the same. Its verdicts were SIGNOFF OPEN for volute (34 of 38 rows passed, every failed row in signoff/pending, all three faults caught) and SIGNOFF PASS for vp_ring (with the layout fault caught).

| Bench | CPU, s | Share | Notes |
|---|---|---|---|
| loop | 2630 | 42 % | 858, 783 and 988 at tt, slow and fast; check runs 426, 373 and 505; settle 240, 233 and 256 |
| quad | 1230 | 20 % | 33 runs, the 30 samples at slow among them |
| flow | 753 | 12 % | 251, 249 and 253; signoff starts the bench without corners once at each corner of its rows |
| vco | about 524 | 8 % | run folders' wall time, 155, 165 and 204 s |
| jitter | 246 | 4 % | 56, 101 and 89 |
| model | about 187 | 3 % | run folders' wall time |
| faults, pd, logic, ramp | about 124, 103, 126 and 68 | 7 % | run folders' wall time and signoff's fault time |
| vp_ring (DRC, LVS, extraction, ring bench, layout fault), layout, tests | the rest | | pytest ran 297 tests in 5 s |

The spec group of volute took 798 s of the wall time. A 2-core machine of this speed would need about 52 minutes for the same work.

## Run of commit d75f793

The run below is `.ci/run` in a clean clone of commit d75f793, with an empty HOME and nothing else on the machine, timed by `/usr/bin/time -v`. It passed (rc 0) in 19 min 22 s of wall time and 6827 s of CPU (6771 s user, 56 s system), that is 114 CPU minutes against the budget of 200 and 19.4 minutes against the aim of 30. Its verdicts were the same as in the seventh run below: SIGNOFF OPEN for volute (27 of 37 rows passed, every failed row in signoff/pending, all three faults caught) and SIGNOFF PASS for vp_ring (with the layout fault caught).

The decks, corners and samples are those of the seventh run (commit 87e38bd, 17960 s of CPU, also alone on its machine), which differs from d75f793 only in this note, so the whole difference of 2.6 times is the machine. Each session runs on a machine of its own, and the same bench moves with it: the loop bench at tt took 1066 s of CPU in this run against 2753 s in the seventh. On this machine the cost of running side by side is small. One copy of the quadrature bench at tt took 26.6 s of CPU alone, and 31.4, 34.3, 35.4 and 39.2 s on average with 4, 8, 12 and 16 copies at once.

| Bench | CPU, s | Share | Notes |
|---|---|---|---|
| loop | 3264 | 48 % | 1066, 970 and 1228 at tt, slow and fast; check runs 535, 466 and 627; settle 303, 293 and 313; rail 85, 75 and 113; fit 67, 67 and 89; preset 40, 37 and 46; balance 36, 31 and 38 |
| quad | 1594 | 23 % | 29, 62 and 43 at tt, slow and fast, and 1461 over the 30 samples at slow |
| vco | about 690 | 10 % | run folders' wall time, 205, 208 and 277 s |
| jitter | 330 | 5 % | 78, 137 and 115 |
| model | about 280 | 4 % | run folders' wall time |
| faults | about 270 | 4 % | run folders' wall time: lpf_short_resistor 144, obuf_q_tap 74 (CPU 100), logic_lock_wide 54 |
| pd, logic, ramp | about 115, 110 and 65 | 4 % | run folders' wall time |
| vp_ring (DRC, LVS, extraction, ring bench, layout fault), layout, tests | the rest | | pytest ran 296 tests in 6 s |

The spec group of volute took 990 s of the wall time, and the loop bench at fast (890 s from its first file to its last) set its end. A 2-core machine of this speed would need about 57 minutes for the same work, within CI's 120.

The budget held on this machine with 86 CPU minutes to spare in that run. On the machines of the fifth to seventh runs it did not (296 to 325 CPU minutes), and the figures below show how far the same work moves with the machine.

## Earlier runs

The figures below come from one run of `.ci/run` in a clean clone of commit a76c473 with an empty HOME, on the 8-core machine, timed by `/usr/bin/time -v`. The whole run took 27 min 10 s of wall time and 6961 s of CPU (6915 s user, 46 s system), that is 116 CPU minutes against the budget of 150 minutes then (200 now) and 27.2 minutes against the aim of 30. For its first 17 minutes the machine also ran the quadrature bench's mismatch samples (`make quad`, up to six ngspice processes), so these figures carry that load. On a 2-core machine the same work needs about 58 minutes of wall time at best, inside CI's 120 minutes.

A second run of `.ci/run` in a clean clone of commit d25420c (the same circuits and benches, with notes, plots and pending reasons changed) on the same machine, with no other run of ours beside it, printed the same figures and verdicts and took 30 min 3 s of wall time and 8080 s of CPU (134.7 minutes). Its loop bench took 1789, 1621 and 2131 s of CPU at tt, slow and fast, against 1615, 1416 and 1896 s in the first run. The two runs differ by 16 % with nothing of ours beside the second, so the CPU time of these benches varies with the machine by that much, and the budget keeps about 15 minutes in reserve.

A third run in a clean clone of commit ed78e0f, after the quadrature bench's start state, start clock, input levels and limit reading were shared with the loop bench and volute/bench.py, passed in 24 min 27 s of wall time and 6779 s of CPU (113 minutes), with the same verdicts.

A fourth run in a clean clone of commit 4b328d6, the first with the quadrature bench in CI, passed with the same verdicts as before plus quadrature, duty, duty_mismatch, quad_vce_max and quad_lv_max met and quadrature_mismatch open, in 79 min 21 s of wall time and 19308 s of CPU (322 minutes). It does not measure CI's own cost. For all of its length the machine also ran the jitter, crossings, flow and power work of other benches, four to six processes besides CI's own, and the load average stayed near 14 on the 8 cores. Its loop bench took 2947, 2734 and 3470 s of CPU at tt, slow and fast, 1.86 times the third run's, and the quadrature bench 5303 s over its 33 runs, 1.25 times the same runs made with seven at a time and nothing else beside them. Scaled by those factors the run would have cost about 11200 s (187 CPU minutes) alone, which the next run alone must confirm.

A fifth run, in a clean clone of commit 20d7921 with nothing else on the machine, passed (rc 0) with the quadrature and jitter benches and the fourth fault in CI, and misses the budget: 50 min 10 s of wall time and 17785 s of CPU (296 minutes) against 30 minutes and 200. Its verdicts were SIGNOFF OPEN for volute (27 of 37 rows passed, every failed row in signoff/pending, all three faults caught) and SIGNOFF PASS for vp_ring.

| Bench | CPU, s | Notes |
|---|---|---|
| loop | 8435 | 2737, 2532 and 3166 at tt, slow and fast; check runs 1297, 1156 and 1541 |
| quad | 4707 | 33 runs, 86 to 240 s each |
| jitter | 662 | 175, 210 and 278 |
| ramp | 375 | fast only |
| pd | 360 | |
| fault obuf_q_tap (quad again) | 351 | |
| vco, model, logic, the other two faults, vp_ring, tests and layout | about 2900 | not printed by the benches, the rest of the total |

The loop bench took 8435 s here against 4927 s in the third run, with the same decks. In that run about four of the eight cores were busy on average, and in this one nearly all eight for most of its length, with the quadrature samples beside the loop, and every ngspice process ran slower for the same work. The CPU time of a bench therefore rises with the load that CI itself puts beside it, so the quadrature bench adds more to CI than its own CPU time. The wall time is set by the loop bench at fast, which started late behind the other benches and ran its check run last.

A sixth run, in a clean clone of commit 48912fe with nothing else on the machine, followed a round of cuts to the benches (below). It passed (rc 0) with the same verdicts and all four faults caught, and misses the budget by more than before: 52 min 36 s of wall time and 19484 s of CPU (325 minutes).

| Bench | CPU, s | Notes |
|---|---|---|
| loop | 9035 | 2962, 2754 and 3318 at tt, slow and fast; check runs 1362, 1222 and 1583; settle runs 894, 862 and 916; fit 230, 220 and 257; rail 260, 234 and 338 |
| quad | 4621 | 33 runs, 7 of the 31 at slow on the sparse solver after KLU failed |
| vco | about 2170 | run folders' wall time, 10.9 to 13.7 minutes a corner |
| jitter | 960 | 320 a corner |
| model | about 730 | run folders' wall time |
| pd, logic, ramp | about 490, 330 and 184 | |
| faults | about 1050 | run folders' wall time (model 580, quad 250, logic 220) |

The cuts of this round, each measured by ngspice's own counts (time points and iterations) at one corner beside the unchanged bench, and recorded in the bench's own note:

| Bench | Change | Counts | Note |
|---|---|---|---|
| loop | the rail point runs beside the check run, the fitted point reads after 8 ns, a 0.2 us lock window, a shorter balance sweep | preset 46 to 12 ns on the check run's path; settle 8 % fewer points; balance 18 % fewer iterations | doc/notes/loop-runtime.md |
| quad | no start clock, a shorter check run, five measured cycles, operating points straight to gmin stepping | 37 % fewer time points at tt | doc/notes/quad-bench.md |
| vco, model | bit-0 band steps settle 0.3 ns, two Kvco transients, shorter pump and PFD decks | vco 16 % fewer time points, fit 3 % | doc/notes/ring-vco-bench.md, doc/notes/model-fit.md |
| ramp | vdd ramps from 200 ns, the run stops 50 ns after it | 53 % fewer points | doc/notes/ring-bank.md |
| jitter | a shorter kick plan, frequency and edge runs, the default iteration limit in the held-ring deck | 30 to 35 % fewer iterations | doc/notes/jitter.md |

The ramp bench's CPU fell as its counts did (375 to 184 s), but every other bench took as much CPU as in the fifth run or more. The jitter bench took 960 s where its counts predicted about 450 s from the fifth run's 662 s, and the fit 220 to 257 s a corner against 120 to 150 s with fewer points. Two causes were measured. The machine itself ran slower: the same quadrature deck, alone on the machine, took 89 s of CPU at 04:00 and 102 s at 06:53 on the same day. And the run was oversubscribed: the load average stayed near 11 on the eight cores while the three loop corners each ran two processes beside the other benches' eight, and the vco bench's run folders took 10.9 to 13.7 minutes against 6.6 to 8.5 in the fifth run. Counts, not CPU seconds, therefore decide whether a change cuts work, and the CPU figure of CI carries the machine's own state by up to 15 %.

A seventh run, in a clean clone of commit 87e38bd (the tone reading moved into volute/measure.py and the solver counts logged by run_ngspice, no change to any deck's analyses), alone on the machine, passed (rc 0) with the same verdicts and figures as the sixth, all four faults caught, in 47 min 21 s of wall time and 17960 s of CPU (299 minutes), also over the budget.

| Bench | CPU, s | Notes |
|---|---|---|
| loop | 8269 | 2753, 2537 and 2979 at tt, slow and fast; check runs 1255, 1119 and 1403; settle runs 813, 789 and 768; fit 227, 223 and 251; rail 258, 223 and 341 |
| quad | 4352 | 33 runs |
| vco | about 2075 | run folders' wall time |
| jitter | 947 | |
| model | about 727 | run folders' wall time |
| pd, logic, ramp | about 318, 277 and 162 | run folders' wall time |
| faults | about 887 | run folders' wall time |

How much of that is load was measured on the whole transistor deck itself: the first 4 ns of the check run at tt (the deck of this CI run, cut to `tran 2p 4e-09 0 6e-12`) took 120.6 s of CPU alone on the machine, 112 to 146 s each (135 s on average) with four copies at once, and 171 to 181 s each (176 s) with eight, 1.12 and 1.46 times its time alone. Divided by 1.46, this run's 19484 s is about 13300 s (222 minutes) of work on an idle machine, so the work itself exceeds the budget, and at eight processes side by side it must fall to about 8200 s (137 minutes on an idle machine) to stay within 200 CPU minutes.

The budget is not met, and with the present benches it cannot be met by shortening runs alone. The sum of the benches' work is set by four items that the specification fixes: the ten reference cycles of the check run on the whole transistor deck at three corners (1222 to 1583 s each here, 667 to 967 s on a lightly loaded machine), the 30 mismatch samples of the quadrature bench, the settle run to lock at three corners, and the model bench with its fault. The levers left are:
- the settle run, where a phase-domain oscillator with longer steps between edges ran 27 % fewer iterations but moved the static phase error by 1.4 ps; the unchanged run differs from a 10 ps-step reference by 1.6 ps rms at each edge, so a tolerance set from that numerical error would admit it (doc/notes/loop-runtime.md);
- the quadrature bench, where an operating point now costs 40 to 45 % of a run, and a KLU failure reruns the whole search on the slower sparse solver (7 of 31 runs at slow);
- fewer processes side by side (`signoff run -j`), which lowers the CPU time of each process and raises the wall time, which the loop bench's fast corner already sets at about 35 minutes;
- the loop bench's fit, which the model bench and its fault run again at every corner.

The previous budget (commit e58d0d5, 97.5 CPU minutes) simulated the schematic ring. Every bench of signoff/volute.toml now simulates the extracted ring, and signoff/vp_ring.toml adds DRC, LVS, extraction, the ring bench and the layout fault.

## Bench by bench

The loop bench runs two processes from its preset on (doc/notes/loop-runtime.md), so its figure is its own cpu_total_s, summed from the resource usage of every run it started. The other benches run one process each, and their figure is the run folder's wall time (first file written to last), which overstates their CPU time under load.

| Bench | tt | slow | fast | Sum | Kind of figure |
|---|---|---|---|---|---|
| loop | 1615 s | 1416 s | 1896 s | 4927 s | CPU |
| vco | 340 s | 324 s | 388 s | 1052 s | wall |
| model | 149 s | 147 s | 150 s | 446 s | wall |
| ramp | | | 148 s | 148 s | wall |
| pd | 39 s | 39 s | 41 s | 119 s | wall |
| logic | 38 s | 44 s | 36 s | 118 s | wall |
| fault logic_lock_wide (logic bench again) | 41 s | 39 s | 38 s | 118 s | wall |
| fault lpf_short_resistor (model bench again) | 101 s | 104 s | 112 s | 317 s | wall |
| vp_ring: ring bench | 7 s | 8 s | 7 s | 22 s | wall |
| vp_ring: DRC, LVS, extraction and the layout fault (LVS again) | | | | 15 s | signoff's check times |
| tests (pytest, 199 tests) | | | | about 8 s | wall |

The loop bench's parts, CPU seconds from its cpu_* figures:

| Part | tt | slow | fast |
|---|---|---|---|
| fit | 106 | 98 | 95 |
| preset | 165 | 151 | 239 |
| check | 806 | 667 | 967 |
| settle | 479 | 425 | 509 |
| balance | 57 | 73 | 85 |
| total | 1615 | 1416 | 1896 |

Against the run of commit e58d0d5 the loop bench grew from 4016 to 4927 s. The settle and balance runs hold no ring, yet grew by a third as well, so most of the growth is the load of the parallel quadrature run. The check run, the one part with the extracted ring, grew from 587 to 806 s at tt.

## Quadrature bench

The quad bench runs at tt, slow and fast and over 30 mismatch samples at slow, 33 runs in all. Its own runs of commit ac1f1ac, seven at a time with nothing else on the machine, took 86 to 106 s at the corners and 100 to 240 s a sample, 3995 s for the 30 samples (doc/notes/quad-bench.md, Run time). A sample whose operating point KLU fails runs again with the sparse solver and costs 160 to 240 s. The fault obuf_q_tap reruns its row, three more runs.

## Jitter and flow benches

The jitter bench runs at tt, slow and fast. Its own runs took 170, 198 and 255 s of CPU on a lightly loaded machine, and 255, 298 and 388 s under heavy load (doc/notes/jitter.md).

The flow bench runs outside CI (benches/flow.toml, `make flow`). signoff runs a bench without corners once at each of the three corners of its rows, as it does the logic bench, and a flow run costs 643 to 756 s of CPU, 8.5 minutes of it in the detailed router, so CI would spend 33 to 37 CPU minutes on three identical flows.
