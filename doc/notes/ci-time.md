# CI time

The figures below come from one run of `.ci/run` in a clean clone of commit 7ead8f9 with an empty HOME, on the 8-core machine, timed by `/usr/bin/time -v`. The whole run took 33 min 50 s of wall time and 6959 s of CPU (6922 s user, 37 s system), that is 116 CPU minutes against the budget of 150. On a 2-core machine the same work needs about 58 minutes of wall time at best, inside CI's 120 minutes.

The wall time misses the 30-minute aim by about 4 minutes. It is set by the loop bench at tt (31.8 minutes), which starts with the other benches and ends last.

## Bench by bench

Each bench runs single-threaded. The sum of the run folders' wall times (first file written to last), 6944 s, is within 15 s of the measured CPU total, which includes the tests, so no run waited for a core and each folder's wall time stands for its CPU time. The loop bench also prints its own CPU time from the resource usage of the runs it starts (cpu_total_s), which agrees within 0.3 %.

| Bench | tt | slow | fast | Sum |
|---|---|---|---|---|
| loop | 1906 s (cpu_total_s 1902) | 1805 s (1800) | 375 s (stops in the preset) | 4086 s |
| vco | 416 s | 436 s | 467 s | 1319 s |
| model | 134 s | 154 s | 155 s | 443 s |
| ramp | | | 243 s | 243 s |
| pd | 75 s | 74 s | 61 s | 210 s |
| logic | 66 s | 59 s | 65 s | 190 s |
| fault logic_lock_wide (logic bench again) | 52 s | 51 s | 53 s | 156 s |
| fault lpf_short_resistor (model bench again) | 91 s | 103 s | 103 s | 297 s |
| tests (pytest, 126 tests) | | | | about 10 s |

signoff runs the logic bench once for each corner although it has no_corners, so it costs three runs of about a minute.

## Loop bench parts

| Part | tt | slow |
|---|---|---|
| fit | 135 s | 151 s |
| preset | 266 s | 234 s |
| slice | 166 s | 177 s |
| settle | 520 s | 498 s |
| balance | 49 s | 48 s |
| model (Icarus) | 0.2 s | 0.2 s |
| check | 764 s | 691 s |

The check run's ten reference cycles on the whole transistor deck and the settle run's 1.3 us are two thirds of the bench. The loop bench at fast will add about 30 CPU minutes once its preset runs (doc/notes/loop-bench.md), which takes the whole to about 145 CPU minutes, so the next lever (a settle span that ends a fixed number of cycles after lock, the default reltol in the settle deck) is needed before more benches are added.
