# Random-jitter budget

The random jitter of the locked output at 3.2 GHz (N = 32) is estimated from simulated sensitivities and device noise, integrated from 10 kHz to 50 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so no run here simulates jitter. Every figure below is an estimate built from three kinds of result:

- the ring's impulse sensitivity, measured with charge kicks in one transient of the extracted ring and its loads
- `.noise` of each block at bias points that are held at DC, read device by device
- the loop's jitter transfer H from volute/loop.py, which high-passes every source that enters at the ring (1 − H) and low-passes every source that enters at the PFD (H)

benches/jitter.py runs all of it at one corner and volute/jitter.py holds the budget's arithmetic, with known-answer tests in tests/test_jitter.py. The bench prints rj_ps, which the rows jitter (3.0 ps) and jitter_stretch (2.5 ps) read, and one figure a source.

## Method

### Frequency and gain

The deck is a copy of volute_pll that keeps the bias, V-to-I, ring, both vp_div4 (stage 1 and the dummy on stage 3) and the output buffer with 100 fF per pin, connected as in analog/vp_top.sp, with the ring from $SIGNOFF_NETLIST (the extracted layout) and vctrl forced. The bias core starts from its own supply ramp (volute.bench.bias_start) and is held by `.ic` through each transient's operating point. The band and vctrl start from the quadrature bench's points at 3.2 GHz (8 and 0.41 V at tt, 5 and 0.47 V at slow, 13 and 0.40 V at fast). Three short runs with 6 ps steps, each read over two cycles from 0.6 ns, give:

- the frequency there, from which vctrl moves to 3.2 GHz by the measured gain
- Kvco/f, from a second run 40 mV higher
- the frequency's sensitivity to vbn, from a third run with 1 mA drawn from vbn (its buffer holds it within 1 to 3 mV)

### Impulse sensitivity

One transient with 200 steps a cycle (1.56 ps) pushes 20 charges of a triangle 4 ps wide into c0p. The first 16 kicks (2 fC) come 11/16 cycle apart, so they fall once on every sixteenth of the cycle. The last four (4 fC) fall on sixteenths 3, 7, 11 and 15, the first 7/8 cycle after the last single kick and the others 3/4 cycle apart. In a first run at tt with the kicks two cycles apart, the steps fitted with 0.3, 0.6 and 0.9 cycle left out after each kick agreed within 0.3 %, so a kick's effect on the amplitude settles within 0.3 cycle. The fit leaves out 0.4 cycle, so each gap keeps two or three crossings.

The zero crossings of the four stages' differential outputs, rising and falling (eight kinds of crossing), are fitted by least squares to an offset for each kind, one period, a drift in powers of time to the third (self-heating and bias settling) and one step a kick. The phase step per unit charge is the sensitivity Γ/q_max of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators), in rad/C. A Fourier series of six harmonics through the 16 single kicks describes it over the cycle. The four double kicks, read against that series, give the linearity figure, which also holds the series' own error near the sharp peaks at the crossings.

The sensitivity at c0p stands for all eight collectors, each in the phase of its own differential waveform, because the four stages are alike.

### Ring and its loads

The ring's collectors are held at the levels of one instant of the kick run before the first kick, each through a noiseless 1 Ohm sense resistor. The noise current into a collector is then the voltage across its resistor, so `.noise` at each of the eight collectors gives the short-circuit current that the devices push into that node at that point of the cycle, every device of the deck listed apart. The eight collectors are an eighth of a period apart in their own waveforms, so one instant gives eight points over the cycle. The ring group holds every device of the ring and of the blocks on its nets (the buffer's and dividers' inputs), and leaves out the V-to-I and the bias, which are taken through vctrl and vbn below.

Each point's white density is read at 100 MHz and its flicker coefficient from the excess at 10 kHz. Along the cycle the densities are interpolated, the white part is weighted by the squared sensitivity and the flicker part by the cycle mean of the sensitivity times the flicker amplitude, and the eight collectors add as uncorrelated sources.

### V-to-I, bias and filter resistor

These sources move the ring's frequency as a whole:

- V-to-I: `.noise` at its output (sp − sn), with the ring held, referred to vctrl by the run's own gain from vctrl, and converted by Kvco.
- Bias: the bias block's share of that same output (through vmid and ibvi), its share of vbn converted by the measured sensitivity to vbn, and its share of the pump current (below).
- Filter resistor: `.noise` of vp_lpf at vctrl with its wire load and a 1 TOhm noiseless path to the lock vctrl, as the pump leaves it between pulses, converted by Kvco.

Each is high-passed by 1 − H.

### Pump, PFD and divider

The pump's output is held at the lock vctrl through a noiseless 1 Ohm sense resistor, with both switches on and then both off. Its current density is averaged over the reference period with the reset pulse width of the fitted set (pfd_reset) as the on-time, referred to the PFD's input as a time by the pump current, and low-passed by H.

The PFD and the divider add timing noise at their switching points. Each stage's output noise is integrated over its whole bandwidth and divided by its slew there:

- vp_div4's first stage: `.noise` of its latch output with the ring held where stage 1 crosses, which balances the clock pair, and the slew of that output in the kick run
- vp_c2c's first inverter: `.noise` with the inverter at its own switching point, where its AC coupling biases it, and the slew from a transient in which vp_div4's load resistors drive it with 25 ps edges
- vp_pfd's receiver: `.noise` with the reference input held at the receiver's switching point (from a DC sweep), and the slew from a reference edge of 100 ps through 50 Ohm

The second ÷2 stage is taken as equal to the first and the feedback receiver as equal to the reference receiver. The sum is one error for every feedback edge, independent from edge to edge, so it is white over the sampled band and is low-passed by H.

### Loop

The loop is volute.loop.Loop with the pump current of code 4 (RESET_CODE), the filter and the PFD and divider delays of the committed fitted set tests/cases/model_CORNER.params (model bench of commit 631b57e), and the Kvco that the bench measures on the extracted ring. Benches share no results, so the bench reads the committed set and prints its origin.

## Results

The figures come from `signoff sim build/jitter_C.toml jitter --corner C` at tt, slow and fast, with benches/jitter.py as it stands beside commit 0d7bcab, whose circuits are those of commit 4b328d6. build/jitter_C.toml is a configuration outside signoff/ (not committed) that includes signoff/volute.limits.toml, has the [library] and the vp_ring [[cell]] of signoff/volute.toml, and holds the [[bench]] named jitter. The ring is the extracted layout and every other block its schematic. Once the bench is in signoff/volute.toml, the command is `signoff sim signoff/volute.toml jitter --corner C`.

Every figure in this table is an estimate. The kick plan, the frequency runs' window and the noise decks' solver settings changed after these runs (Run cost, below). At tt and fast rj_ps moved by less than 0.5 % with them, and slow has not been run again.

| Figure | tt | slow | fast |
|---|---|---|---|
| rj_ps, ps rms, 10 kHz to 50 MHz | 8.40 | 8.73 | 10.01 |
| rj_ring_ps (ring and its loads) | 4.49 | 5.46 | 3.90 |
| rj_vi_ps (V-to-I) | 4.77 | 5.34 | 4.42 |
| rj_bias_ps | 5.20 | 4.12 | 8.07 |
| of it through vmid and ibvi | 3.57 | 3.82 | 3.21 |
| of it through vbn | 3.77 | 1.53 | 7.40 |
| of it through the pump current | 0.18 | 0.23 | 0.14 |
| rj_resistor_ps | 0.41 | 0.51 | 0.35 |
| rj_pump_ps | 0.64 | 0.76 | 0.54 |
| rj_pfd_divider_ps | 0.16 | 0.25 | 0.10 |
| L at 1 MHz, all sources, dBc/Hz | −84.5 | −84.0 | −83.4 |
| f_ghz in the kick run before the first kick | 3.2017 | 3.2028 | 3.2012 |
| band, vctrl | 8, 0.410 V | 5, 0.473 V | 13, 0.399 V |
| kvco_over_f, /V | 0.239 | 0.245 | 0.248 |
| frequency against vbn, GHz/V | −2.06 | +0.72 | −5.06 |
| loop bandwidth, MHz | 3.82 | 3.92 | 4.02 |
| isf_rms_rad_per_fc | 0.0087 | 0.0095 | 0.0085 |
| isf_linearity_pct | 9.5 | 7.5 | 11.5 |
| isf_fit_residual_fs | 6.5 | 7.0 | 4.5 |
| white noise into a collector over the cycle, pA/√Hz | 11.6 to 31.3 | 13.3 to 35.6 | 10.6 to 26.4 |
| edge jitter of vp_div4's first stage, vp_c2c and the PFD receiver, fs rms | 65, 474, 48 | 121, 735, 63 | 41, 286, 39 |
| cpu_s | 170 | 198 | 255 |

The rows jitter (3.0 ps) and jitter_stretch (2.5 ps) are missed at every corner. The ring's flicker noise adds nothing visible (its white part alone gives the same figure to 0.01 ps). The sensitivity peaks at about ±0.017 rad/fC at the two crossings of c0p and is close to zero between them.

The three corners ran side by side on an otherwise lightly loaded machine. The kick run took 67 to 81 s of CPU, the noise runs 41 s at tt, 69 s at slow and 114 s at fast (every operating point at fast goes through true gmin stepping), and the frequency runs about 35 s. An earlier run under heavy load, before the period fix below, took 255, 298 and 388 s.

doc/plots/phase_noise_tt.png shows the closed-loop phase noise of each source from the tt run, labelled as an estimate. The bench writes these spectra to phase_noise_estimate.csv in its run folder, and doc/plots/phase_noise.py draws the plot from the latest run at tt (`python3 doc/plots/phase_noise.py`).

## Run cost

The bench took 175, 210 and 278 s of CPU at tt, slow and fast in the CI run of commit 20d7921. Its cost is in five ngspice decks, and what sets each one's cost was read from ngspice's rusage counts, which the bench now prints to its log for every deck:

| Deck | What sets its cost | Change |
|---|---|---|
| frequency | three transients with 6 ps steps after a 0.3 ns start of short steps, each with its own operating point | read over two cycles from 0.6 ns instead of three, stop at 1.70 ns instead of 2.15 ns |
| isf | one transient with 200 steps a cycle, 20.9 cycles of kicks | kicks less than a cycle apart, 1 cycle after the last kick instead of 1.5, stop at 5.71 ns instead of 8.21 ns |
| noise | eleven operating points, one for each `.noise`, each failing direct Newton before gmin stepping | the default iteration limit (100) instead of 500 |
| edges | a 3 ns transient with 2 ps steps | stop at 1.8 ns, after the converter's first rising edge (1.50 to 1.55 ns at the three corners) |
| blocks | six operating points, each failing direct Newton after 500 iterations | noopiter, which starts each at gmin stepping |

The frequency points of `.noise` cost little. In a run of the held ring's deck at tt by hand (build/runs/h4_noise_probe), an operating point alone took 5.5 s, a ring run with its 5 points 5.7 to 5.9 s and the V-to-I and vbn runs with 25 points 5.9 and 6.2 s, so the sweeps are unchanged. We kept the 20 kicks (the method's least), 200 steps a cycle, the kick charges, the 0.4 cycle left out after each kick and the 16 phases of the single kicks and 4 of the repeats, which fall on the same sixteenths of the cycle as before.

The 16 single kicks now come 11/16 cycle apart. Since 11 and 16 have no common factor, they still fall once on every sixteenth, and each gap leaves two or three crossings after the 0.4 cycle that the fit leaves out, instead of four or five. The repeats come 7/8 cycle after the last single kick and then 3/4 cycle apart. Before the change, the kick runs of the CI run were fitted again leaving out 0.8 and 0.9 cycle after each kick, which leaves about as many crossings as the new gaps. The rms sensitivity moved by 0.4 % at most.

The held ring's operating point fails direct Newton at every corner and converges by gmin or source stepping. The limit of 500 iterations was set for the converter in the blocks deck and applied to the held ring's deck with it, where it only lengthened the failed direct attempt. With the default limit the held ring's operating point took 475 instead of 875 iterations at tt, 1994 instead of 2794 at fast and 950 instead of 1350 at slow (operating points alone, build/runs/h4_op_probe), and reached the same node voltages to seven digits. noopiter in the held ring's deck cut tt to 378 iterations but raised fast to 3255 through source stepping, so it is used only in the blocks deck, where it converged at all three corners with spectra equal to the old ones within 4e-5.

The frequency runs keep their short-step start. Without it they took 906 instead of 1416 time points at tt, but the frequency's sensitivity to vbn moved from −2.09 to −2.16 GHz/V, and rj_ps by 1 %. That figure rests on a 0.09 % frequency change, so the run's time grid moves it by some percent.

### Runs and figures

Every run simulates the extracted ring (build/layout/vp_ring.gds) and the other blocks' schematics. The runs before the change used benches/jitter.py of commit 6d943b2 with the deck counts added and START_SPAN written into the bench, through a copy of signoff/volute.toml whose jitter bench runs that file (build/h4_jitter_old.toml). Their figures equal those of the CI run of commit 20d7921, apart from isf_linearity_pct at fast (11.447 against 11.459). The runs after it are `signoff sim signoff/volute.toml jitter --corner C --samples 0 --out build/runs/h4_jitter_final_C`. The machine ran other work beside every one of them, so the counts are the measure of cost and the CPU figures are given as measured.

| Figure | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| rj_ps | 8.401 | 8.436 | 10.012 | 10.018 |
| rj_ring_ps | 4.492 | 4.516 | 3.900 | 3.859 |
| rj_vi_ps | 4.775 | 4.768 | 4.424 | 4.436 |
| rj_bias_ps | 5.196 | 5.239 | 8.065 | 8.087 |
| rj_resistor_ps | 0.412 | 0.411 | 0.348 | 0.349 |
| rj_pump_ps | 0.640 | 0.639 | 0.538 | 0.538 |
| rj_pfd_divider_ps | 0.160 | 0.153 | 0.101 | 0.098 |
| share of ring, vi and bias in rj_ps², % | 28.6, 32.3, 38.3 | 28.7, 31.9, 38.6 | 15.2, 19.5, 64.9 | 14.8, 19.6, 65.2 |
| share of resistor, pump and PFD with divider, % | 0.24, 0.58, 0.04 | 0.24, 0.57, 0.03 | 0.12, 0.29, 0.01 | 0.12, 0.29, 0.01 |
| kvco_over_f, /V | 0.2391 | 0.2386 | 0.2482 | 0.2494 |
| frequency against vbn, GHz/V | −2.063 | −2.093 | −5.057 | −5.087 |
| isf_rms_rad_per_fc | 0.00867 | 0.00867 | 0.00849 | 0.00840 |
| isf_linearity_pct | 9.5 | 8.0 | 11.4 | 18.1 |
| isf_fit_residual_fs | 6.5 | 5.0 | 4.5 | 4.2 |
| simulated ns (frequency, isf, edges) | 6.44, 8.21, 3.0 | 5.10, 5.71, 1.8 | 6.44, 8.21, 3.0 | 5.10, 5.71, 1.8 |
| time points (frequency, isf, edges) | 1638, 5616, 1542 | 1416, 4016, 931 | 1638, 5616, 1542 | 1416, 4016, 931 |
| iterations (frequency, isf, noise, edges, blocks) | 7417, 18737, 9476, 3907, 4374 | 6405, 13443, 5076, 2412, 1368 | 8773, 21254, 30737, 3864, 6542 | 7491, 15123, 21937, 2435, 2534 |
| iterations, all decks | 43911 | 28704 (−35 %) | 71170 | 49520 (−30 %) |
| cpu_s as measured | 277 | 203 | 377 | 296 |
| CI's CPU per deck scaled by its iterations | 176 | 119 (−32 %) | 278 | 198 (−29 %) |

The last row takes each deck's CPU in the CI run (frequency 34, isf 80, noise 39, edges 10 and blocks 11 s at tt, 36, 94, 121, 10 and 16 s at fast, 1 to 2 s of bias ramp) and scales it by that deck's iterations after the change, because the CPU per iteration of a deck does not change with these settings. At fast each of the noise deck's operating points still takes about 1900 iterations of gmin stepping, which no setting here shortens, so fast stays just under 30 % by this measure and at 30 % by the iterations.

Each source's share moved by less than 0.4 points and rj_ps by less than 0.5 %. The linearity figure at fast rose from 11.4 % to 18.1 %. The repeats at the two peaks moved little (−0.01839 against −0.01855 rad/fC at the falling crossing, +0.01801 against +0.01831 at the rising one). The kicks are placed by the nominal period, and the ring runs 0.04 to 0.05 % faster, so each kick's phase drifts by the time since the first kick. In the shorter plan the single kicks fall up to 3 degrees later in the cycle, and near the falling peak the six-harmonic series through them moved by 4 % (−0.01687 against −0.01758 rad/fC at the repeat). The figure therefore measures that series' error near the sharp peaks as much as the kicks' linearity.

## What the figures rest on

- Kvco and the vbn sensitivity are read 0.6 to about 1.25 ns after each run's start. Self-heating moves Kvco over tens of ns (doc/notes/ring-vco-bench.md), so the late gain is some percent higher.
- The loop uses the fitted set of commit 631b57e for the filter, the pump current and the delays, and the bench's own Kvco. Its bandwidth is printed in the run log (3.8 MHz at tt).
- The held bias points are quasi-static. The collectors' own displacement currents are absent, and the internal nodes settle to the DC solution of the held levels.
- The `.noise` decks run with self-heating off (selft = 0 in every npn13G2 of their copy of the cells), because the operating point of the held ring ended in NaN from VBIC's temperature limiting with it on. A comparison run with self-heating on and the collectors held balanced was still in gmin stepping after eight minutes and was stopped, so the effect was not measured. Shot noise does not depend on the junction temperature, and only the thermal noise of the devices' internal resistances does, so the ring and V-to-I figures may read some percent low.
- The bias core is held at its ramp state through 1 kH inductors in the `.noise` decks, which hold its DC level and are open above a few kHz (63 MOhm at 10 kHz), so its own noise stays in.
- The eight collectors are taken as uncorrelated. The tail's noise, which splits between the two collectors of a stage and partly cancels, is counted on both.
- The kick charge of 2 fC is about 5 % of a collector's charge swing. The linearity figure compares the 4 fC kicks with the series through the 2 fC kicks.

## Not simulated

- The TSPC counter's timing noise. Its dynamic nodes have no DC switching point to hold, so it is left out of the PFD and divider figure.
- The PFD's flip-flops and reset path, and the second ÷2 stage and the feedback receiver apart from the copies named above.
- The duty detector, vp_c2c and vp_tspc in the ring's transient. The detector loads only the buffer's outputs, and with these three blocks a 2.3 ns run took 40.7 s against 19.5 s without them.
- Correlation between sources, noise folded from above the reference frequency, and noise of the reference itself (the reference is clean).
- Noise of the supplies and of the bench's sources and stand-ins (the sink stand-ins are noiseless).

## Failures met and their fixes

- `.noise` refused to run under KLU. The noise decks use the sparse solver.
- `.noise` listed no device contributions until its summary count was given, and it needs an input source with an AC value. Every noise run now sets both.
- The held ring's operating point ended in NaN from VBIC's temperature limiting and fell through gmin and source stepping, with or without the dividers, while the balanced ring converged. With self-heating off in the noise decks' copy of the cells it converges at every corner.
- The bias core's operating point in a DC analysis fell through gmin and source stepping when the core was released after a held operating point, failed through a hold of 10 kOhm and converged through one of 1 MOhm in 14 s. The 1 kH inductors hold it at every corner.
- The PFD's operating point failed with its flip-flops free. freeze holds it in reset, as in the loop bench.
- The converter's noise run in the blocks deck failed to converge after the four before it had passed. An iteration limit of 500 (itl1) converges every run.
- The blocks transient at slow stopped at 40 fs with 'timestep too small' at the bias core's enable node while the inductors held it. The slews now come from a transient of their own with the core started by `.ic`.
- Drawing 20 uA from vbn moved it by 0.05 mV, too little to read a frequency change, so the bench draws 1 mA.
- The first kick plan spaced kicks by two cycles and cost 189 s of CPU at tt. With the kicks a little over a cycle apart it costs about 110 to 130 s.
- A drift fitted in cycle counts left 10 fs of residual, because the kinds of crossing are a fraction of a period apart. A drift in powers of time leaves 4.5 to 7 fs.
- Two noise instants (16 collector points) cost about 150 s of CPU at tt. One instant with the densities interpolated along the cycle costs about half.
- The first full runs took the kick run's period from the crossings that the fit uses, which left one crossing before the first kick at tt and slow, and the bench then used the nominal period and printed f_ghz = 3.2 exactly. The period now comes from the crossings of the 2.5 cycles before the first kick, and a run with fewer than two stops the bench. The figures moved by less than 0.1 %.
- Nodesets of every node from a first operating point, meant to shorten each noise run's operating point, made each one take about two minutes of gmin stepping, so they were dropped.

## Design findings

The estimate misses the 3 ps row by a factor of about three at every corner, and three sources each exceed it alone or nearly so. The plan's budget table did not hold a V-to-I line, and gave 0.8 ps to the ring and 0.3 ps to the bias.

- Ring. Each collector takes 11 to 36 pA/√Hz of white current noise over the cycle (load resistors, pair and tail shot noise), against a charge swing of about 250 mV on some 100 fF, so a collector moves the phase by up to 0.017 rad/fC at its crossings. The loop's bandwidth of about 4 MHz leaves the noise from 4 to 50 MHz, which alone gives about 4 ps. A larger charge swing (capacitance and current together) or a lower noise current per node would lower it, since the figure falls with their ratio.
- V-to-I. Referred to vctrl its noise is about 140 nV/√Hz at 1 MHz at tt, most of it from the diode-connected npn13G2 loads on sp and sn (xqdp, xqdn), whose noise moves the ring's steering pairs directly, then from the emitter resistors xreb and xrfb and the PMOS xmfn. With Kvco of 765 to 795 MHz/V it gives 4.4 to 5.3 ps.
- Bias. The largest part comes from the bandgap amplifier's NMOS mirror (xload1, xload2) and the resistors xrsa and xrsb of its input pair, which reach vbn (about 50 nV/√Hz at 1 MHz at tt) and, through vmid and ibvi, the V-to-I. The ring's frequency moves with vbn by −2.1 GHz/V at tt and −5.1 GHz/V at fast, so vbn alone gives 7.4 ps at fast.
- The filter resistor (0.35 to 0.51 ps), the pump (0.54 to 0.76 ps) and the PFD and divider (0.10 to 0.25 ps) are close to or below their lines in the plan.

These are circuit findings for the blocks' owners. No block was changed for this note.
