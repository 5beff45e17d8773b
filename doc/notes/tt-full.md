# Whole transistor loop run at tt

We ran the loop once as a single whole-transistor transient at tt (`make tt-full`, that is `signoff sim benches/full.toml loop --corner tt`), on one core beside the other work, from commit d6fdda0. That commit predates the PFD's matched receivers, the freeze port, the counter rework and the start of the deck from its parts, so the run shows the first loop as it was. It is a schematic run.

## What ran

| Run | Simulated | CPU |
|---|---|---|
| preset (band search and Kvco/f on the oscillator part) | 10 points | 849 s |
| slice (whole deck, reference held low) | 20 ns | 468 s |
| loop (whole deck from the preset, 0.2 ns reference step) | 700 ns of the planned 1.32 us | about 5700 s |

The loop run stopped at 700.19 ns with 'Timestep too small' at x1.xdummy.xqfn, the follower of the divider's dummy load on ring stage 3. The bench then started the same run again from its .ic start. That second run was stopped, because at about 8 s of CPU a simulated ns it could not reach lock before this record was written. No figure of the bench was printed, so the figures below come from the waveforms that the stopped run wrote (loop.txt), read with volute/measure.py.

## What it shows

| Time after the step | Feedback offset | vctrl |
|---|---|---|
| 10 ns | −202 ps | 0.504 V |
| 60 ns | −224 ps | 0.467 V |
| 110 ns | −74 ps | 0.470 V |
| 160 ns | +10 ps | 0.474 V |
| 210 ns | +25 ps | 0.476 V |
| 310 ns | +23 ps | 0.477 V |
| 410 ns | +19 ps | 0.477 V |
| 510 ns | +17 ps | 0.477 V |
| 610 ns | +15 ps | 0.477 V |
| 700 ns | +13.6 ps | 0.477 V |

- The loop acquires within about 160 ns and holds. Over the last 300 ns (400 to 700 ns) the output runs at 3.20006 GHz, the supplies draw 68.7 mW and the reference sideband of the output edges is −62.3 dBc.
- The offset still creeps from +25 ps to +13.6 ps between 210 and 700 ns, 5.3 ps over the last 300 ns, so the bench's lock test (every offset within 5 ps of the window's mean) would have missed narrowly at 700 ns. We read the creep as the slow settling of the bias and the ring's self-heating, not the loop, because vctrl has stopped moving. It was not separated.
- The whole transistor run settles near +14 ps, where the settle run of the same commit read 30.8 ps. The settle run then made fb from tanh(70 x) through 200 Ohm. This is the same conclusion as finding T1: the offset followed the fb edge, not the pump.

The whole deck took about 8.1 s of CPU a simulated ns, so a run to 1.32 us costs about 3 hours a corner. The two-run method stays what CI runs (doc/notes/loop-runtime.md).
