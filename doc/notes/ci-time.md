# CI time

The figures below come from one run of `.ci/run` in a clean clone of commit e58d0d5 with an empty HOME, on the 8-core machine, timed by `/usr/bin/time -v`. The whole run took 23 min 35 s of wall time and 5850 s of CPU (5812 s user, 38 s system), that is 97.5 CPU minutes against the budget of 150 and 23.6 minutes against the aim of 30. On a 2-core machine the same work needs about 49 minutes of wall time at best, inside CI's 120 minutes. Another worker ran one or two ngspice processes on the machine during the run. A second run of `.ci/run` on commit 10d6b79 (the same code, with docs and pending reasons changed) printed the same figures and took 28 min 39 s and 7393 s of CPU (123 minutes), while another worker's whole-deck runs shared the machine, so CPU time under load can grow by a third and still stay within the budget.

signoff starts eight benches at once. The loop bench at fast starts 84 s in, when the first model bench ends, and sets the wall time: it ends 1300 s after the start, and the two fault reruns then take another 103 s.

## Bench by bench

The loop bench runs two processes from its preset on (doc/notes/loop-runtime.md), so its run folder's wall time is less than its CPU time. Its CPU time is the bench's own cpu_total_s, summed from the resource usage of every run it started. The other benches run one process each, and their figure is the run folder's wall time (first file written to last). With the loop benches' second processes the machine held up to eleven processes on eight cores, so these wall times overstate CPU time by about a fifth (pd printed 45 to 47 s of ngspice CPU against 55 to 58 s of wall time, ramp 169 s against 216 s).

| Bench | tt | slow | fast | Sum | Kind of figure |
|---|---|---|---|---|---|
| loop | 1267 s (wall 945 s) | 1177 s (wall 870 s) | 1572 s (wall 1216 s) | 4016 s | CPU |
| vco | 333 s | 337 s | 363 s | 1033 s | wall |
| model | 84 s | 91 s | 98 s | 273 s | wall |
| ramp | | | 217 s | 217 s | wall |
| pd | 56 s | 59 s | 55 s | 170 s | wall |
| logic | 48 s | 42 s | 54 s | 144 s | wall |
| fault logic_lock_wide (logic bench again) | 43 s | 46 s | 43 s | 132 s | wall |
| fault lpf_short_resistor (model bench again) | 90 s | 99 s | 103 s | 292 s | wall |
| tests (pytest, 130 tests) | | | | about 6 s | wall |

signoff runs the logic bench once for each corner although it has no_corners, so it costs three runs of about a minute, and its fault reruns it three times more.

## Loop bench parts

CPU seconds, from the bench's own cpu_* figures in the same run.

| Part | tt | slow | fast |
|---|---|---|---|
| fit | 61 | 66 | 83 |
| preset | 211 | 189 | 255 |
| check | 587 | 517 | 810 |
| settle | 359 | 358 | 346 |
| balance | 47 | 46 | 76 |
| model (Icarus) | 0.2 | 0.2 | 0.2 |
| bias start | 1.0 | 1.2 | 1.4 |
| total | 1267 | 1177 | 1572 |

The check run's ten reference cycles on the whole transistor deck are about half of the bench. Since the last budget the slice run was merged into the check run, the settle, balance and model runs moved into a second process beside the check run, and the settle deck runs at reltol 3e-4. In the CI run of commit 7ead8f9, on a machine that also ran other workers' simulations, the loop bench at tt had taken 1906 s of CPU and 31.8 minutes of wall time with the slice, against 1267 s and 15.8 minutes here, and the fast corner, which now runs to the end, fits in the budget.
