# Release runs

`signoff run CONFIG --release` holds a configuration to the release bars, where nothing may stay open.

## vp_ring

`signoff run signoff/vp_ring.toml --release` on commit c947e5c, in the project's own checkout so that the lock is compared, ended SIGNOFF PASS: lock, DRC, LVS, extraction, the ring bench's two rows and the layout fault passed, and vp_ring.area_um2 is 25111. Its notes say that wire resistance is not extracted (the extraction is capacitance only), that mismatch is not simulated for this block's rows, and that the kit's antenna and density rules are not run on the ring.

It was run again on commit 0d0bb14 (`signoff run signoff/vp_ring.toml --release`, in a clone beside the project's checkout) and ended SIGNOFF PASS with 6 checks passed (lock, DRC, LVS, extraction, the two rows and the layout fault) and vp_ring.area_um2 25111.

## volute

`signoff run signoff/volute.toml --release -j 3` on commit 0d0bb14, in a clone beside the project's checkout so that the lock is compared, ended SIGNOFF FAIL (exit 1). The lock comparison passed (2 of 2), the three faults were caught, and 33 of the 37 rows passed, among them the six rows of the logic's flow, which now runs in CI. The spec group took 1984 s of wall time at three benches side by side. Four rows stay open, each in signoff/pending with its figure and reason:

| Row | Figure in the release run | Why open |
|---|---|---|
| jitter | 8.44 to 10.02 ps rms (estimate, worst at fast) | ring, V-to-I and bias noise each near or above 3 ps; three design attempts are recorded in doc/notes/jitter.md |
| quadrature_mismatch | 6.60 deg worst (slow, sample 7), 21 of 30 samples missed | an I-to-Q skew of sigma 2.84 deg that the duty trim cannot reach; the I/Q detector and skew trim are not built |
| loop_lv_max | 1.369 V at fast, 1.306 V at tt | PFD receiver overshoot; three attempts recorded in doc/notes/pfd-inputs.md |
| pd_vce_max | 1.95 to 2.00 V | the CML tails need a power-down path for their collectors |

The stretch row jitter_stretch is printed as missed and gates nothing. Every other line of signoff/pending (the project's own open items) also stands against a release. Only a row that analysis and three recorded attempts show out of reach, with its out_of_reach entry in the locked limits, may stand at a release. jitter and loop_lv_max have their three attempts; quadrature_mismatch and pd_vce_max have parts not yet built.

The commits after 0d0bb14 change the logic (ready after four good windows, the missed-edge catcher), the spur reading and the model bench's committed-set row; the release run was not repeated on them.
