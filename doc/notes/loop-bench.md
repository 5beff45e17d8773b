# Transistor loop bench

benches/loop.py runs the loop of vp_top at one corner in four ngspice runs.

| Run | Deck | What it gives |
|---|---|---|
| preset | bias, V-to-I, ring, its loads and the divider chain, vctrl forced | band by a five-step search at vctrl = 0.575 V, Kvco/f from 0.50 and 0.65 V, the vctrl for 3.2 GHz, and the count with the next faster band at vctrl = vdd |
| slice | the whole transistor deck, reference held low, 20 ns | the first feedback edge after the hold pulse, worst npn13G2 Vce and sg13_lv terminal voltage |
| settle | transistor bias, PFD, pump, filter and monitor, with the oscillator and dividers as a model fitted to the preset | lock, lock time, static phase error and the vctrl ripple at 100 MHz |
| check | the whole transistor deck for ten reference cycles from the preset, reference 0.2 ns late | 32 output cycles in every feedback period, vctrl falling and the offset shrinking, supply power |

The settle run's oscillator is a quadrature B-source oscillator at f_mid/32 exp(k (vctrl − 0.575)), so the run takes 20 ps steps instead of 6 ps. The reference spur is computed from the ripple through the fitted Kvco. `make tt-full` runs the same loop as one whole transistor run instead, which takes hours (doc/notes/loop-runtime.md).

## Problems met

- **Pump ran before the loop closed.** The PFD flip-flops powered up in an arbitrary state, and in the first runs UP stayed asserted until the first reference edge, which pulled vctrl 80 mV high before lock started. The deck now pulses hold from 0.1 to 2 ns, as the sequencer will, which resets the PFD and parks the pump.
- **Bandgap operating point.** The operating point of the whole deck did not converge with vp_bias in it (the first transistor deck at tt). With `.option rshunt=1e9` and .nodeset lines for every node of vp_bias, taken from a supply ramp of vp_bias alone (volute.bench.bias_start), it converges at tt but not at slow and fast, also with .nodeset lines on every node of the deck. With .ic lines in their place, the operating point is solved around the bias held at its ramp state and converges at slow and fast, but at tt the whole deck then failed on the duty detector. Each run therefore starts from .nodeset lines and, when that fails, again from .ic lines, and the log says which start served. From .ic lines vbn dips by up to 30 mV and settles within 8 ns at slow, so the preset measures each point after 10 ns.
- **Time step too small.** The whole deck stopped with "timestep too small" at an npn13G2 of vp_bias (xqref or xq1) after a fraction of a nanosecond to a few nanoseconds, at tt and slow with trapezoidal steps and at fast with gear steps, while nothing in the waveforms before the stop moved. Gear at reltol = 1e-4 let the tt and slow cases through but not fast band 16. There a 3 ps step limit, the sparse solver in place of KLU, or gmin = 1e-10 each let a 4 ns run through. The decks integrate with gear at reltol = 1e-4 and gmin = 1e-10 with KLU. A gmin of 1e-10 S leaks 50 pA from vctrl, which moves the static phase error by less than 0.01 ps. The whole fast preset still stops in band 16 and in the rail point at 133 ps (see Open).
- **Pump with a replica servo.** A pump whose sink bias is servoed by a replica to match the source gave 2.4% worst UP to DN error at fast (cp_currents), better than the unit-finger pump. Its operating point did not converge in the settle deck at tt once the bias was held by .ic lines, with singular-matrix warnings at the output switch, so the unit-finger pump is the one in analog/.
- **Ring start.** An .ic on the ring's collectors made the operating point fail at tt. A 200 ps, 0.5 mA current pulse into one collector started the ring at tt, but at fast the run stopped with "timestep too small" during the pulse. The deck now unbalances the ring by 20 uA into one collector in the operating point and releases it over 100 ps, and the ring reaches full swing within 2 ns.
- **Pump ratio error.** A first pump with binary-weighted mirrors of unequal finger width gave up to 5% error between UP and DN at the window ends (cp_currents at tt). Every pump mirror is now built from one unit finger, so the code weights are ratios of finger counts.
- **Stand-in ring time step.** The behavioural stand-in ring stopped with "timestep too small" at its sharp tanh edges. Its edges were softened to a 20 ps transition, which is outside the product.

## Open

- **Slow and fast corners.** At slow the preset runs from .ic lines, but the whole deck's operating point (slice run) converges from neither start, with singular-matrix warnings on x1.ibcp, vp_bias dt_e and vp_duty gip. At fast the preset from .ic lines stops with "timestep too small" at vp_bias xqref in band 16 and in the rail point. A 3 ps step limit let the band-16 case run for 4 ns, but a whole fast run at that step takes about twice as long and was not completed. The loop is therefore measured at tt only. A two-stage start, in which the operating point of the deck with an ideal bias sets .ic lines on every node, is the next step.
- **Static phase error.** The settle run at tt ends 30.8 ps from lock (feedback later than reference), against 25 ps. In lock the PFD pulses are about 155 ps wide. The pump's DN current is 1.7% above UP at vctrl = 0.48 V (cp_currents at tt), which accounts for about 3 ps. The rest is not yet separated between the switches' charge, the different thresholds at which the PMOS and NMOS output switches see the PFD edges, and the dummy node's offset (5.7 mV from vctrl at tt).
