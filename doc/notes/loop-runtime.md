# Loop run time

The transistor loop must run from the preset codes with a 0.2 ns reference step until the phase error has settled, or, where that takes more than 30 minutes a corner, in the two runs of benches/loop.py. We timed a 20 ns slice of the whole transistor deck (the slice run of benches/loop.py, reference held low) before choosing.

| Corner | Slice of 20 ns | Per simulated ns | Whole run of 1.3 us, projected |
|---|---|---|---|
| tt | 189 s | 9.5 s | 3.4 h |
| slow | not timed | | |
| fast | not timed | | |

The tt slice ran with 6 ps steps at most (50 steps a cycle at 3.3 GHz), gear at reltol = 1e-4 and gmin = 1e-10, while two other loop runs shared the machine. The whole run needs the settling time (0.4 to 0.6 us in the settle run) plus the 0.3 us window in which lock, static phase error and spur are read, so about 1.3 us. At slow the whole deck's operating point did not converge from either start, and at fast the preset stopped before the slice, so no slice was timed there (doc/notes/loop-bench.md).

At more than three hours a corner the whole run is far beyond 30 minutes, so CI uses the two-run method:

| Run | Simulated | Time at tt |
|---|---|---|
| preset (oscillator part of the deck, ten points) | 174 ns | 725 s |
| slice | 20 ns | 189 s |
| settle (fitted oscillator, 20 ps steps) | 1.3 us | 498 s |
| check (whole deck, ten reference cycles) | 110 ns | 862 s |
| all four | | 38 min |

These times are from `signoff sim signoff/volute.toml loop --corner tt` with the slow and fast loop runs beside it. The two-run method at tt takes longer than 30 minutes too, mostly in the preset and the ten check cycles, which the method requires on the whole deck. `make tt-full` runs the whole transistor loop in one run for the record. It is not part of CI.
