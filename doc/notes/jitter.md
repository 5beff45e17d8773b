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

## Attempt 1: bias noise

### Noise analysis

We read the bias block's devices one by one in vbn.raw and vi.raw of the runs before the change, each weighted through the loop exactly as rj_bias_ps is. At tt the term was 3.84 ps through vbn and 3.56 ps through vmid and ibvi.

- Every device that reaches the outputs through pgate, the gate from which every current of the IP is mirrored, gave 3.83 of the 3.84 ps through vbn and 3.12 of the 3.56 ps through the V-to-I. The amplifier's NMOS mirror led (xload1 and xload2, 2.1 ps each through vbn), then its input resistors xrsa and xrsb (1.1 ps each), its pair xin1 and xin2 (0.9 ps each) and the core itself (xpb 0.79, xr1 0.57, xpass 0.40, xpdiode 0.38 ps and less from xq1, xq2, xr2a, xr2b and xpa).
- The ibvi mirror gave 1.56 ps of its own (xrvr 1.04, xpvi 0.81, xqvr 0.61, xrvi 0.47 and xqvi 0.31 ps). At 1:5 the noise of its 20 uA input side reaches the 100 uA output five times amplified.
- The window string gave 0.64 ps through vmid (xpstring 0.55, xrc 0.28 ps), and the vbn reference 0.29 ps (xpvbn, xqref, xrref).

The loop high-passes these sources and Kvco turns them into phase, so the weight peaks near the loop bandwidth (3.8 MHz). A quieter amplifier would still leave the core's own devices at about 1.3 ps through vbn, so we filter instead. A low-pass of about 100 kHz between pgate and the output mirrors removes nearly all of the first group and leaves the core loop as it was.

### Change

| Change in analog/vp_bias.sp | Devices | Reason |
|---|---|---|
| Output mirrors on a filtered gate | xpvbn, xpstring, xpsink, xpvi and xpcasc move from pgate to mgate | core and amplifier noise stays out of vbn, vmid, ibvi and the sinks |
| Filter | xrfilt (rhigh, 40 kOhm) and xcfilt1 to xcfilt4 (cap_cmim 70 um square, 29.4 pF to vcc) beside about 5.6 pF of mirror gates | corner about 105 kHz, from the ratio of xload1's share of vbn after and before |
| Bypass and its timer | xbypass (hv PMOS 20/0.5 um) across xrfilt with its gate on settle, xptimer (0.5/10 um from pgate, about 0.13 uA) charging xctimer (0.34 pF), and xofftimer (pd) and xkicktimer (kick) discharging it | xrfilt is shorted in power-down, while the kick is on and for about 3 us after, so the outputs start with pgate |
| ibvi mirror 1:1 | xpvi 100/2 um (five units, 100 uA), xqvr Nx=5, xrvr 5 um wide and 9.22 um long | the input side's noise is no longer amplified, and the 1 % shorter xrvr trims the diode's higher Vce |

The resistor is small because the jitter, loop, quadrature, power and ramp decks set rshunt to 1 GOhm, which puts a conductance to ground on each of the dozen nodes at mgate (mgate, the mirrors' internal gate nodes, the capacitors' and the resistor's internal nodes). Together they draw about 18 nA through xrfilt. In an operating point of the block alone with rshunt at 1 GOhm (build/runs/jb_optest/bop.sp, with the cells swapped by hand), a first cut with 1 MOhm and 2.4 pF left mgate 12.9 mV below pgate and raised vbn by 6.2 mV, about 8 % of tail current. With 40 kOhm mgate sits 0.7 mV low and vbn 0.34 mV high (about 0.4 % of tail current). bias_op, bias_startup and bias_pd set no rshunt, and their outputs other than ibvi read exactly today's values.

### Runs

The runs before the change are `signoff sim signoff/volute.toml BENCH --corner C --samples 0 --out build/runs/jb_base_...` on the tree of commit d75f793 (jitter), and `signoff sim benches/dev/bias.toml BENCH ...` for the bias decks at tt. Other blocks' schematics in the work tree changed while this attempt ran, so every other run reads a copy of the configuration whose [library] takes the cells from a folder of its own (not committed). build/runs/jb_volute.toml and build/runs/jb_bias.toml read build/runs/jb_lib, which holds the cells of commit d75f793 with the changed vp_bias. build/runs/jb_volute_base.toml and build/runs/jb_bias_base.toml read build/runs/jb_lib_base, which holds the cells of commit d75f793 alone. The command is `signoff sim CONFIG BENCH --corner C --samples 0 --out build/runs/NAME`. The ring is the extracted layout in every jitter, loop, ramp, pd and vco run, and every other block is its schematic. The loop before the change is build/runs/loop_tt_base, a run of signoff/volute.toml at tt whose netlists equal those of the run after it apart from vp_bias.

### Jitter

Estimates of the jitter bench, extracted ring with the other blocks as schematics. Before: jb_base_jit_C. After: jb_after_jit_C with build/runs/jb_volute.toml.

| Figure, ps rms | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| rj_ps | 8.44 | 6.72 | 8.65 | 7.72 | 10.02 | 6.07 |
| rj_ring_ps | 4.52 | 4.52 | 5.38 | 5.40 | 3.86 | 3.87 |
| rj_vi_ps | 4.77 | 4.76 | 5.33 | 5.31 | 4.44 | 4.42 |
| rj_bias_ps | 5.24 | 1.22 | 4.07 | 1.14 | 8.09 | 1.39 |
| of it through vmid and ibvi | 3.56 | 1.12 | 3.82 | 1.12 | 3.22 | 1.06 |
| of it through vbn | 3.84 | 0.48 | 1.38 | 0.18 | 7.42 | 0.90 |
| of it through the pump current | 0.18 | 0.08 | 0.23 | 0.12 | 0.14 | 0.06 |
| rj_resistor_ps | 0.41 | 0.41 | 0.51 | 0.51 | 0.35 | 0.35 |
| rj_pump_ps | 0.64 | 0.64 | 0.76 | 0.76 | 0.54 | 0.54 |
| rj_pfd_divider_ps | 0.15 | 0.15 | 0.23 | 0.23 | 0.10 | 0.10 |
| frequency against vbn, GHz/V | −2.09 | −2.12 | +0.66 | +0.63 | −5.09 | −4.98 |
| kvco_over_f, /V | 0.239 | 0.237 | 0.245 | 0.242 | 0.249 | 0.248 |
| noise deck iterations | 5076 | 5351 | 30020 | 11770 | 21937 | 6700 |

The bias term falls by 3.6 to 5.8 times and rj_ps by 11 to 39 %, but stays above 1 ps at every corner. At 1 MHz the bias block's noise at vbn falls from 50.7 to 5.8 nV/√Hz at tt. Above 3 MHz the filtered share levels off at about 1/40 of its old value instead of falling further. What is left at tt:

- ibvi mirror 0.86 ps (xrvr and xrvi 0.47 ps each, xpvi 0.38, xqvr and xqvi 0.28 ps each)
- xpstring 0.55 ps and the string resistors (xrc 0.28 ps) through vmid
- the filtered amplifier and core with xrfilt, 0.37 ps through vbn at tt and 0.69 ps at fast (xload1 and xload2 0.40 ps each at fast)
- the vbn reference, 0.29 ps at tt and 0.54 ps at fast (xpvbn, xqref, xrref)

### Bias decks

Schematic of vp_bias alone. Before: jb_base_BENCH_C (tt with benches/dev/bias.toml, slow and fast with build/runs/jb_bias_base.toml). After: jb_final_BENCH_C with build/runs/jb_bias.toml.

| Figure (bench) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vbg, vbn, vmid, V (bias_op) | 1.032, 0.8945, 0.5748 | same | 1.034, 0.8175, 0.5763 | same | 1.031, 0.9431, 0.5742 | same |
| unit tail, uA (bias_op) | 484.4 | 484.4 | 438.6 | 438.6 | 536.0 | 536.0 |
| ibcp, ibvm at 0.3 V, uA (bias_op) | 10.12, 5.062 | same | 9.026, 4.513 | same | 11.33, 5.666 | same |
| ibvi at 0.5 / 2.5 V, uA (bias_op) | 100.0 / 100.1 | 100.2 / 100.3 | 88.42 / 88.46 | 89.56 / 89.60 | 112.3 / 112.3 | 111.9 / 112.0 |
| vcc current, mA (bias_op) | 0.819 | 0.900 | 0.728 | 0.801 | 0.921 | 1.011 |
| settle within 1 %, together, vcc first, vdd first, us (bias_startup) | 8.59, 17.01, 18.59 | 9.52, 17.02, 19.52 | 9.04, 17.92, 19.04 | 10.41, 17.92, 20.41 | 8.27, 16.16, 18.28 | 9.05, 16.15, 19.05 |
| settle within 1 % after pd falls, us (bias_pd) | 1.34 | 2.49 | failed | 2.85 | 1.31 | 2.03 |
| largest output with pd high, % (bias_pd) | 7e-5 | 8e-5 | failed | 0.002 | 6e-5 | 6e-5 |
| vce_max, V (bias_startup / bias_pd) | 1.595 / 1.655 | 1.595 / 1.659 | 1.473 / failed | 1.472 / 1.525 | 1.647 / 1.723 | 1.647 / 1.726 |

Every DC output at tt is within 0.2 % of its value before the change (ibvi +0.19 %), and every other output equals it to four digits. ibvi moves by +1.3 % at slow and −0.35 % at fast, because the 1:1 mirror's base currents and Vce differ from those of the 1:5 mirror. bias_pd before the change stopped at slow with 'Timestep too small' at the unit tail (xtail) 0.06 us after pd fell, and runs after it. The vce_max above 1.5 V in bias_startup and bias_pd is today's, from the supply ramps and the pd edges, and moved by at most 4 mV.

### Other benches after the change

| Bench, corner | Before | After | Run after |
|---|---|---|---|
| loop, tt: locked, phase_error_ps, step_error_pct, power_mw | 1, 12.87, 1.48, 66.95 | 1, 12.85, 1.81, 67.37 | jb_after_loop_tt |
| loop, tt: spur_dbc, balance_ps, rail_f_ghz, vce_max, lv_max | −66.09, 15.09, 3.843, 1.385, 1.306 | −66.10, 15.30, 3.837, 1.385, 1.308 | jb_after_loop_tt |
| loop, tt: first_edge_ns, check_offset_last_ps | 10.07, 36.7 | 6.94, 56.2 | jb_after_loop_tt |
| ramp, fast: lv_max, worst Vce | 1.260, 1.972 | 1.261, 1.995 | jb_after_ramp_fast (before jb_base_ramp_fast) |
| pd, tt: pd_vce_max, pd_lv_max | 1.952, 1.200 | 1.952, 1.200 | jb_after_pd_tt (before jb_base_pd_tt) |
| vco, tt | every figure | unchanged (the bench holds no vp_bias) | jb_after_vco_tt (before vco_tt_base) |

Every loop row keeps its verdict. loop_lv_max (1.306 before, 1.308 after) and pd_vce_max (1.95 V) were missed before the change and are listed in signoff/pending. Of the 0.42 mW, 0.20 mW is the ibvi mirror. The whole deck runs with rshunt at 1 GOhm, so its mirrored currents should read about 0.4 % high after the change (from the operating point of the block alone), which fits the rest. The check run's first feedback edge came 3.1 ns earlier from the same preset and its last offset 20 ps later. Neither is a row.

### Cost

- Power: 81 uA more from vcc at tt (0.20 mW), all in the 1:1 ibvi mirror.
- Settling: start-up 0.8 to 1.4 us longer with the supplies together or vdd first, unchanged with vcc first. After power-down the outputs settle in 2.0 to 2.9 us instead of 1.3 us, beyond the 2 us that doc/notes/bias-design.md asks of the sequencer. The kick must now pull 35 pF more down, and the core loop rings once with the filter capacitors on pgate through the bypass. Bypasses 4 and 8 um wide gave 2.27 and 2.28 us at tt (jb_w4_bias_pd_tt, jb_w8_bias_pd_tt), and a second kick device of 4 um on mgate 2.29 us (jb_k4_bias_pd_tt).
- Area: 19,825 um² of cap_cmim (four 70 um squares and one 15 um square) against 6,648 um² in the block before, xpvi five times wider, an Nx=5 diode, 13.5 um of rhigh and five small hv devices.

### Failures met and their fixes

- 1 MOhm with 2.4 pF: the benches' rshunt raised the tail current by about 8 % (above). The resistor is now 40 kOhm with 29.4 pF.
- The first timer charged during the supply ramp, while the kick held pgate low, and opened the bypass before the core had started. The outputs then took that cut's own 8 us time constant to settle. xkicktimer now holds the timer while the kick is on.
- With a 2 um wide bypass, the kick and vbg oscillated with a period of about 3 us in the jitter bench's bias ramp and never settled (run not kept). At 20 um the core starts at every corner of the three bias decks.
- A matched resistor in each base of the 1:1 ibvi mirror (20 kOhm) with 9.6 pF on the output base, meant to filter the input side, raised rj_bias_ps at tt from 1.22 to 1.92 ps (build/runs/jb_b2_jit_tt). The resistors' own thermal and flicker noise at the bases exceeded what they filtered. It was dropped.

### Recommendation

We keep the change. It lowers the bias term from 4.1 to 8.1 ps to 1.1 to 1.4 ps and rj_ps by 0.9 to 4.0 ps, for 0.2 mW and about 20,000 um² of capacitor, with every DC output at tt within 0.2 %. It does not reach 1 ps. It also lengthens the restart after power-down to 2.0 to 2.9 us, so BIAS_CYCLES in rtl/vp_seq.sv should rise to 300 (3 us), which the pending entry pd_exit_bias_wait already calls for in part. The next steps are a larger filter once the benches' rshunt allows a larger resistor (vco.py already uses 1 TOhm), more degeneration of the ibvi mirror with a higher cascode source, and a quieter window string.

### Outcome

The filter was taken back out of analog/vp_bias.sp, and the bias block stays as it was. With it and the supply-split changes of vp_div4, vp_obuf and vp_duty (doc/notes/supply-split.md), the loop bench at slow stopped in the operating point of its oscillator part with 'Timestep too small; initial timepoint: trouble with x1.xbias.xq1' (`signoff sim signoff/volute.toml loop --corner slow --samples 0 --out build/runs/fin_loop_slow`), the failure that the design review reports for the detector part at the supply split, and the check run at fast acted on a short first counter period (build/runs/fin_loop_fast). The bias helper's own loop run at tt, without the split changes, had locked. The cause was not found in the time left, so this attempt stands as measured above. The sequencer's longer wait after a power-down (300 reference cycles in BIAS, WAKE_CYCLES in rtl/vp_seq.sv) is kept, because the unfiltered bias also needs 1.30 to 1.55 us there, more than the 0.9 us of BIAS_CYCLES.

## Attempt 2: V-to-I noise

The V-to-I's term (rj_vi_ps) was 4.8, 5.3 and 4.4 ps at tt, slow and fast. This attempt lowers it to 1.27, 1.44 and 1.20 ps (estimates) by running the V-to-I's signal path at 14 times its current, with the loads and the fold made wider to lower their base and emitter resistance noise. Kvco/f stays within −2.6 % and +4.1 % of its old value in every bench that was run, and the power rises by 12 mW at tt.

### Where the noise comes from

We copied the bench's V-to-I arithmetic into a short stand-alone deck (build/runs/jv_probe/probe.py, not committed). It holds vp_vi with the vco bench's stand-ins for ibvi and vmid, the four stages' steering pairs and tails as the ring's load on sp and sn, and the same `.noise` at v(sp,sn) referred to vctrl by the deck's own gain, shaped by the committed loop set and integrated as in the bench. With today's vp_vi it gives 4.72, 5.36 and 4.36 ps against the bench's 4.77, 5.33 and 4.44 ps, so it was used to compare designs. At tt and 1 MHz the V-to-I's noise referred to vctrl is 137 nV/√Hz, of which the devices on the sn side weigh most because that node carries the smaller load current:

| Device | nV/√Hz at vctrl, 1 MHz, tt |
|---|---|
| xqdn, xqdp (loads) | 82, 64 |
| xrfb, xreb (fold emitter resistors, sn side) | 40, 40 |
| xmfn, xmfp (fixed sources) | 34, 21 |
| xqfb, xqb, xmtb | 20, 20, 20 |
| xrfa, xrea, xmop | 18, 18, 18 |

The split follows the ratio of the two load currents, and Kvco/f fixes how far a volt at vctrl moves that ratio, so the pair's differential current per volt must scale with the load current. The loads, the fold and the sources carry their own currents, and their noise currents grow as the square root of the current. Referred to vctrl, all of them therefore fall as one over the square root of the current when every current of the signal path is scaled together. Sources that act through a voltage (the gate of the ibvi mirror, the DAC filter's resistors, and vmid and ibvi from the bias block) do not scale.

A filter on sp and sn does not help much. The pole sits in the loop's control path, which carries the vctrl signal and the V-to-I's noise alike, and with the loop bandwidth at 3.8 MHz half of rj_vi_ps² lies below 2.9 MHz and three quarters below 5.7 MHz. Multiplying the tt spectrum by a single pole leaves 4.27 ps with the pole at 10 MHz (21 deg of lag at 3.8 MHz) and 4.52 ps with it at 20 MHz (11 deg). The bench refers the V-to-I's output noise to vctrl by the gain of the same path, so it would not show such a filter at all.

### The change

| Device | Before | After |
|---|---|---|
| xmta, xmtb (half tails) | 10 µm / 2 µm, 50 µA | 140 µm / 2 µm, ng = 7, 0.7 mA |
| xmfp, xmfn (fixed sources) | 33.58 and 15.58 µm / 2 µm | 477.12 and 211.12 µm / 2 µm (14 × 34.08 and 14 × 15.08 µm) |
| xma, xmb (pair) | 20 µm / 1 µm | 280 µm / 0.45 µm, ng = 14 |
| xrdeg | rppd 0.5 µm × 33.5 µm | rppd 7 µm × 36 µm |
| xqa, xqb, xqfa, xqfb (fold) | Nx = 1, emitter rppd 1 µm × 7.4 µm | two Nx = 7 each, emitter rppd 14 µm × 7.4 µm |
| xqdp, xqdn (loads) | Nx = 1 | four Nx = 7 each |
| xrc | rppd 0.5 µm × 6.9 µm | rppd 7 µm × 6.9 µm |
| xmdp, xmdn | 6.4 µm / 2 µm | 3.2 µm / 1 µm |
| xmop, xmon | 6.4 µm / 2 µm | 44.8 µm / 1 µm, ng = 2 |

The reference xmr, the DAC reference and units, and the DAC filter are unchanged. The design steps were made in the stand-alone deck, which gives rj_vi_ps (an estimate, with the old Kvco) and the split's slope against vctrl at the 3.2 GHz point relative to the old one. xrdeg is 33.5 µm long in the first four rows:

| Step | rj_vi_ps tt, slow, fast | Slope tt, slow, fast |
|---|---|---|
| Every current × 10, pair 200 µm / 1 µm, fold Nx = 1 | 1.65, 1.95, 1.49 | −2.5 %, −9.1 %, −0.4 % |
| Pair 400 µm / 1 µm, fold Nx = 4 | 1.47, 1.71, 1.35 | +3.8 %, −0.7 %, +5.9 % |
| Pair 200 µm / 0.45 µm | 1.49, 1.69, 1.40 | +3.0 %, +0.8 %, +2.0 % |
| Every current × 14, pair 280 µm / 0.45 µm | 1.27, 1.44, 1.20 | +3.2 %, +0.8 %, +2.4 % |
| Loads four Nx = 7 a side, fold two Nx = 7, xrdeg 34.3 µm | 1.23, 1.42, 1.15 | −2.2 %, −4.0 %, −2.8 % |
| 14 × 0.5 µm moved from xmfn to xmfp, xrdeg 36 µm (as kept) | 1.27, 1.46, 1.18 | −2.2 %, −3.6 %, −2.9 % |

The first step lost 9 % of the slope at slow. In the first cut the ring's base currents (19 µA on sp and 11 µA on sn at slow, 7 and 4.6 µA at tt, in the stand-alone deck) take a share of the small load currents that grows with temperature, and that share raises the slope at slow. At 14 times the current the share is gone, and a pair whose 1/gm is small against xrdeg at every corner makes up for it. The scaled design's split at vmid sat 0.028 below the old one at tt, 0.020 of it because the wider loads drop less across their own resistance. Moving 14 × 0.5 µm of width from xmfn to xmfp restores it at tt, and leaves it 0.023 lower at slow and 0.006 higher at fast, which moves f16_mid by −0.5 % and +0.4 % (vco bench, below).

The DAC's outputs must copy 14 times as well. At 2 µm length their gates load the filter's common mode with 14 times the old capacitance, and after a 0.2 µs supply ramp in the stand-alone deck the split was still 0.007 off its value at 7.9 µs after 4 µs. At 1 µm length it is 0.010 off after 3 µs and 0.004 after 4 µs, against 0.008 and 0.002 before the change. The split per DAC code falls from 0.60 % to 0.56 % at tt (0.78 % to 0.69 % at slow, 0.50 % to 0.47 % at fast), again because the ring's base currents no longer take a share of the loads, so the frequency step of about 0.34 % a code (doc/notes/vi-dac-filter.md) becomes about 0.32 %.

### Results

The jitter runs before the change are `signoff sim signoff/volute.toml jitter --corner C --samples 0 --out build/runs/jv_base_C` in the work tree at commit d75f793. The runs after it were made in a copy of commit 9ca4d8c with only analog/vp_vi.sp changed (build/runs/jv_tree), whose circuits and jitter, vco and loop benches equal those of d75f793, as `signoff sim signoff/volute.toml jitter --corner C --samples 0 --out build/runs/jv_after_C`. The ring is the extracted layout and every other block its schematic. Every rj figure is an estimate.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| rj_ps | 8.44 | 7.55 | 8.65 | 7.22 | 10.02 | 9.84 |
| rj_vi_ps | 4.77 | 1.27 | 5.33 | 1.44 | 4.44 | 1.20 |
| rj_ring_ps | 4.52 | 4.50 | 5.38 | 5.30 | 3.86 | 3.87 |
| rj_bias_ps | 5.24 | 5.88 | 4.07 | 4.59 | 8.09 | 8.94 |
| of it through vmid and ibvi | 3.56 | 3.20 | 3.82 | 4.43 | 3.22 | 2.71 |
| of it through vbn | 3.84 | 4.94 | 1.38 | 1.17 | 7.42 | 8.52 |
| of it through the pump current | 0.18 | 0.18 | 0.23 | 0.23 | 0.14 | 0.14 |
| rj_resistor_ps | 0.41 | 0.41 | 0.51 | 0.51 | 0.35 | 0.35 |
| rj_pump_ps | 0.64 | 0.64 | 0.76 | 0.75 | 0.54 | 0.53 |
| rj_pfd_divider_ps | 0.15 | 0.15 | 0.23 | 0.23 | 0.10 | 0.10 |
| kvco_over_f, /V | 0.2386 | 0.2338 | 0.2452 | 0.2389 | 0.2494 | 0.2440 |
| frequency against vbn, GHz/V | −2.09 | −2.66 | +0.66 | −0.54 | −5.09 | −5.76 |
| band, vctrl at 3.2 GHz | 8, 0.410 V | 8, 0.413 V | 5, 0.473 V | 5, 0.524 V | 13, 0.399 V | 13, 0.380 V |
| loop bandwidth, MHz | 3.81 | 3.73 | 3.91 | 3.80 | 4.04 | 3.95 |

The vco bench ran before the change as `signoff sim signoff/volute.toml vco --corner C --samples 0 --out build/runs/jv_vco_base_C` (tt in the work tree with the same circuits, slow and fast in a copy of commit 9ca4d8c, build/runs/jv_tree_base) and after it in build/runs/jv_tree with `--out build/runs/jv_vco_after_C`. It simulates the extracted ring, the V-to-I's schematic and the bias block's stand-in.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.680 | 1.682 | 1.425 | 1.419 | 1.971 | 1.984 |
| fmax_ghz | 5.085 | 5.096 | 4.306 | 4.297 | 5.914 | 5.953 |
| overlap_min_mhz | 225 | 225 | 189 | 191 | 274 | 274 |
| kvco_first | 0.2437 | 0.2449 | 0.2395 | 0.2431 | 0.2472 | 0.2506 |
| kvco_mid | 0.2580 | 0.2597 | 0.2577 | 0.2613 | 0.2653 | 0.2670 |
| kvco_last | 0.2573 | 0.2602 | 0.2574 | 0.2622 | 0.2650 | 0.2681 |
| f16_mid_ghz | 2.562 | 2.563 | 2.181 | 2.169 | 2.995 | 3.009 |
| vce_max, V | 1.332 | 1.360 | 1.209 | 1.257 | 1.424 | 1.428 |
| lv_max, V | 1.20 | 1.20 | 1.14 | 1.14 | 1.26 | 1.26 |
| V-to-I current from vcc, mA | 0.53 | 5.41 | 0.47 | 4.81 | 0.59 | 6.08 |

Kvco/f moves by −2.6 % to +1.9 % over the jitter and vco benches and the three corners, and by +4.1 % in the loop bench's preset at tt (below). The jitter bench reads it near the bottom of the window, the loop bench from 0.50 to 0.575 V and the vco bench from vmid to vmid + 0.1 V. The new V-to-I's transfer curves up a little more over the window than the old one, because its load currents are further apart at the same split (the ratio of the slopes over the upper and lower half of the window is 1.25 against 1.20 in the stand-alone deck at tt).

The loop bench ran before the change in build/runs/jv_tree_base and after it in build/runs/jv_tree, as `signoff sim signoff/volute.toml loop --corner tt --samples 0 --out build/runs/jv_loop_base_tt` and `--out build/runs/jv_loop_after_tt`. It simulates the whole transistor loop with the extracted ring and every other block's schematic.

| Figure | tt before | tt after |
|---|---|---|
| locked | 1 | 1 |
| lock_time_ns | 570 | 550 |
| phase_error_ps | 12.87 | 12.91 |
| step_error_pct | 1.48 | 1.82 |
| spur_dbc | −66.1 | −65.8 |
| power_mw | 66.95 | 79.26 |
| band, vctrl_preset | 10, 0.682 V | 10, 0.683 V |
| kvco_over_f, band 10 from 0.50 to 0.575 V | 0.2793 | 0.2908 |
| vce_max, lv_max, V | 1.385, 1.3055 | 1.385, 1.3063 |

lv_max misses the 1.3 V row before and after the change. It is set by xmfn1 of vp_pfd, on vdd, which the change does not reach.

The power-down bench ran at the three corners in the same two copies (`signoff sim signoff/volute.toml pd --corner C --samples 0 --out build/runs/jv_pd_base_C` and `jv_pd_after_C`). Before the change two npn13G2 of vp_vi reached 1.513 V at fast, and after it none of vp_vi passes 1.5 V. The worst Vce (1.95 to 2.0 V, in vp_obuf, vp_ring and both vp_div4) is the same before and after.

The supply-ramp bench at tt (`signoff sim signoff/volute.toml ramp --corner tt --samples 0 --out build/runs/jv_ramp_base_tt` and `jv_ramp_after_tt`) reads lv_max = 1.20 V before and after the change. Slow and fast were not run.

### What it costs

- Power. The V-to-I draws 5.4 mA instead of 0.53 mA from vcc at tt, 12 mW more. The loop bench reads 79.3 mW at tt against 67.0 mW before, within the specification's 90 mW.
- Bias terms. The ring's frequency moves with vbn by 0.6 to 1.2 GHz/V more in the negative sense at every corner, and the bias block's share through vmid and ibvi moves by −16 % to +16 %. The likely cause of the first is the common mode of sp and sn. With the loads at 100 µA, a change of the ring's base currents (which follow vbn) moved it through the 3.6 kOhm of xrc, and with it the tails' Vce, which partly offset the vbn sensitivity. xrc is now about 260 Ohm. This was not simulated apart. rj_bias_ps rises by 0.5 to 0.9 ps, and the estimate still falls at every corner. A small npn13G2 copy of a ring tail on vbn, drawing about 50 µA from sn, would restore that share of the sensitivity, and was not tried.
- Load on vctrl. The pair adds about 120 fF to vctrl at 1 MHz (15 fF before), against 0.9 pF of xc2 in vp_lpf.
- Area. About 2,100 µm² more gate in the sources, tails, pair and DAC outputs, and 16 npn13G2 of Nx = 7 in the fold and the loads in place of 6 of Nx = 1.
- The ibvi mirror's gate line now carries about 2,000 µm² of gate, which puts a pole near 5 MHz on it and slows its settling at power-up by a few tens of nanoseconds.

The figures that doc/notes/vi-fold.md and doc/notes/vi-dac-filter.md give for the first cut (the 200 µA and 110 µA sources, 0.52 mA from vcc, the 6.4 µm mirrors and the DAC's step) no longer hold for these sizes.

### Failures met and their fixes

- Scaling every current by 10 with the pair scaled alike lost 9 % of the split's slope at slow and 2.5 % at tt in the stand-alone deck (the base-current share above). A larger pair at 0.45 µm length fixed the corner spread.
- Emitter resistors of the fold at 0.2 V instead of 0.1 V raise the pair's drains by 0.1 V, which leaves the pair too little drain voltage at the low end of the window at fast. The split's slope at fast fell by 14 % in the stand-alone deck, so they stay at 0.1 V.
- With xrdeg 34.3 µm long the jitter bench read Kvco/f +0.8 % to +2.0 % above its old value, but the vco bench read +4.2 % to +5.7 % at mid-window, over the 5 % at slow and fast (runs in build/runs/jv_old_l34). xrdeg at 36 µm centres the two.

### Outcome

The change was taken back out of analog/vp_vi.sp, and the V-to-I stays as it was. Together with the bias filter of Attempt 1 it was not run before this point, and the whole transistor deck then failed its check run at fast (`signoff sim signoff/volute.toml loop --corner fast --samples 0 --out build/runs/sp_after2_loop_fast`, and `build/runs/loop_fast_v2` with the reference moved to the second feedback edge). The counter's first period after the deck starts came out 8 and 24 output cycles long, so the first feedback edge that the PFD acted on (4.51 ns) was not a period boundary, and holding the reference back one more period left DN on for 8 ns and pulled vctrl down by 150 mV before the step. With either change alone the same bench locked at fast (`build/runs/loopfast` in copies of commit 199fb9e with the V-to-I or the bias block of commit 1f9fbe4). A start that waits for a full feedback period with the PFD held in reset, and the V-to-I's 12 mW, were left for a later change, so this attempt stands as measured above.

## Attempt 3: loop bandwidth

Every large term of the estimate enters at the ring and is high-passed by 1 − H, so a wider loop removes more of it. We asked how far the pump code and the filter lower rj_ps while the rows bandwidth_low (3 MHz), bandwidth_high (6 MHz) and phase_margin (55 deg) still hold at every corner. No circuit, RTL or loop-model file was changed for this attempt.

### Method

We made one jitter run and one model run at each corner at commit cf53a47. The netlists in their run folders equal the committed ones. The fitted sets at slow and fast record local changes, which were made in the work tree after their netlists were taken.

- `signoff sim signoff/volute.toml jitter --corner C --samples 0 --out build/runs/jw_jitter_C` (extracted ring, the other blocks' schematics) gave rj_ps 8.436, 8.652 and 10.020 ps at tt, slow and fast (estimate).
- `signoff sim signoff/volute.toml model --corner C --samples 0 --out build/runs/jw_model_C` gave bw_min_mhz, bw_max_mhz and pm_min_deg of 4.28, 4.57 and 63.3 at tt, 4.26, 4.53 and 63.1 at slow and 4.45, 4.74 and 62.7 at fast (model), with pump_code_fit 4, 3 and 5.

A script that is not committed (build/jw_sweep.py) rebuilds the open-loop spectrum of every source from the jitter run's folder with the bench's own functions. It reads the kick run (isf.txt), the slews (blocks.txt), frequency.log and the `.noise` files, and reproduces the printed rj_ps at every corner. For each pump code it then shapes the ring, V-to-I, bias and resistor terms by |1 − H|² and the pump, PFD and divider terms by |H|² of that code's loop, built as the bench builds it (pump current, filter and delays from tests/cases/model_C.params, Kvco from the run), and integrates from 10 kHz to 50 MHz. The rows of each code come from volute.loop.rows on the model run's fitted set (volute.params in its folder).

- The pump's noise was simulated at the reset code only, and its current density is kept at every code. When the unit fingers' density is scaled with the current and that of the mirrored reference and of ibcp with its square, rj_ps moves by −0.03 to +0.06 ps over the codes.
- The jitter bench measures Kvco/f on the extracted ring at its 3.2 GHz point (vctrl 0.40 to 0.47 V), 0.239, 0.245 and 0.249 /V. The fitted set holds 0.26 to 0.28 /V for the bands that reach 3.2 GHz, measured from vmid up, so the bandwidth of the bench's loop at 3.2 GHz lies below bw_min_mhz.

### Pump code

Each cell gives tt, slow and fast. The bandwidth at 3.2 GHz is that of the jitter bench's loop, and the other three columns are the rows' figures over N = 24, 28, 32 and the bands.

| Code | Icp at tt, µA | Bandwidth at 3.2 GHz, MHz | bw_min_mhz | bw_max_mhz | pm_min_deg | rj_ps, ps rms |
|---|---|---|---|---|---|---|
| 0 | 41.2 | 2.37, 2.37, 2.57 | 2.62, 2.54, 2.78 | 2.76, 2.68, 2.93 | 62.6, 64.1, 60.5 | 10.66, 10.84, 12.82 |
| 1 | 47.3 | 2.71, 2.72, 2.91 | 3.00, 2.94, 3.17 | 3.18, 3.10, 3.35 | 63.3, 64.4, 61.6 | 9.94, 10.13, 11.93 |
| 2 | 53.4 | 3.06, 3.10, 3.27 | 3.41, 3.36, 3.58 | 3.62, 3.55, 3.79 | 63.6, 64.2, 62.3 | 9.35, 9.54, 11.19 |
| 3 | 59.4 | 3.42, 3.50, 3.65 | 3.83, 3.80, 4.00 | 4.08, 4.03, 4.25 | 63.6, 63.8, 62.6 | 8.86, 9.06, 10.57 |
| 4 (reset) | 65.5 | 3.81, 3.91, 4.04 | 4.28, 4.26, 4.45 | 4.57, 4.53, 4.74 | 63.3, 63.1, 62.7 | 8.44, 8.65, 10.02 |
| 5 | 71.6 | 4.21, 4.35, 4.45 | 4.75, 4.74, 4.92 | 5.08, 5.04, 5.25 | 62.9, 62.4, 62.5 | 8.07, 8.30, 9.54 |
| 6 | 77.7 | 4.62, 4.79, 4.88 | 5.24, 5.24, 5.41 | 5.60, 5.57, 5.78 | 62.3, 61.6, 62.2 | 7.75, 8.00, 9.12 |
| 7 | 83.7 | 5.05, 5.25, 5.32 | 5.74, 5.75, 5.92 | 6.15, 6.11, 6.34 | 61.6, 60.7, 61.8 | 7.47, 7.74, 8.74 |
| 8 | 89.8 | 5.50, 5.72, 5.78 | 6.26, 6.26, 6.45 | 6.71, 6.65, 6.91 | 60.9, 59.7, 61.3 | 7.22, 7.52, 8.40 |
| 9 | 95.8 | 5.96, 6.20, 6.26 | 6.79, 6.78, 7.00 | 7.28, 7.19, 7.50 | 60.1, 58.7, 60.7 | 6.99, 7.31, 8.09 |
| 10 | 101.8 | 6.43, 6.67, 6.76 | 7.33, 7.28, 7.56 | 7.84, 7.72, 8.11 | 59.3, 57.7, 60.0 | 6.79, 7.13, 7.81 |
| 11 | 107.8 | 6.91, 7.14, 7.26 | 7.86, 7.79, 8.13 | 8.41, 8.24, 8.72 | 58.4, 56.7, 59.3 | 6.61, 6.97, 7.55 |
| 12 | 113.8 | 7.39, 7.61, 7.78 | 8.40, 8.27, 8.70 | 8.98, 8.73, 9.33 | 57.5, 55.6, 58.6 | 6.45, 6.83, 7.32 |
| 13 | 119.8 | 7.87, 8.07, 8.30 | 8.94, 8.75, 9.29 | 9.53, 9.23, 9.95 | 56.6, 54.6, 57.8 | 6.30, 6.70, 7.10 |
| 14 | 125.8 | 8.35, 8.51, 8.83 | 9.45, 9.21, 9.86 | 10.06, 9.69, 10.55 | 55.7, 53.5, 57.0 | 6.16, 6.59, 6.91 |
| 15 | 131.8 | 8.83, 8.95, 9.36 | 9.97, 9.66, 10.44 | 10.59, 10.16, 11.16 | 54.8, 52.4, 56.2 | 6.04, 6.48, 6.72 |

Code 6 is the highest code that holds bandwidth_high, and it does so at every corner. Code 7 misses it at all three (6.15, 6.11 and 6.34 MHz), while the phase margin stays above 60 deg up to code 7. At code 6 the estimate falls by 7 to 9 % to 7.75, 8.00 and 9.12 ps. With the older fitted set in tests/cases, code 7 would hold bandwidth_high at tt (5.92 MHz) but not at slow (6.03 MHz) or fast (6.25 MHz), so code 6 stands with either set.

| Figure at codes 4 and 6 | tt | slow | fast |
|---|---|---|---|
| rj_ring_ps | 4.52, 4.23 | 5.38, 5.05 | 3.86, 3.60 |
| rj_vi_ps | 4.77, 4.46 | 5.33, 5.00 | 4.44, 4.14 |
| rj_bias_ps | 5.24, 4.68 | 4.07, 3.58 | 8.09, 7.26 |
| rj_resistor_ps | 0.41, 0.38 | 0.51, 0.48 | 0.35, 0.32 |
| rj_pump_ps | 0.64, 0.57 | 0.76, 0.68 | 0.54, 0.48 |
| rj_pfd_divider_ps | 0.15, 0.17 | 0.23, 0.25 | 0.10, 0.11 |
| rj_ps | 8.44, 7.75 | 8.65, 8.00 | 10.02, 9.12 |

The floor is what remains at code 6 with the bias and V-to-I terms set to zero. The ring, the filter resistor, the pump and the PFD with the divider then leave 4.28, 5.12 and 3.65 ps, and the ring alone 4.23, 5.05 and 3.60 ps. Every one of them is above the 3.0 ps row.

Outside the rows the loop cannot reach the row either. With the pump current of the bench's loop raised four times (build/jw_needed.py, not committed), the bandwidth at 3.2 GHz is 17 to 19 MHz and the phase margin 36 to 43 deg. The estimate is then 4.9, 5.6 and 4.8 ps and the ring alone 3.1, 3.8 and 2.6 ps. Higher currents take the phase margin below 30 deg, and the continuous-time model is rough there in any case.

### Filter

The filter's ripple pole, (C1 + C2)/(2π R C1 C2), lies at 18 MHz at tt. That is inside the integrated band and about six times the crossover (2.9 MHz at code 6 in the bench's loop), so the loop gain falls early above the crossover and |1 − H| rises 2.0 dB above one near 8 MHz. With C2 a quarter of its value the pole moves to 71 MHz. At code 7 the crossover then rises to 3.2 MHz for about the same bandwidth (4.51 against 4.62 MHz), and the peak of |1 − H| falls to 1.3 dB at 14 MHz.

We scaled R, C1 and C2 of each corner's fitted set together with the bench's loop (build/jw_sweep.py --filters and build/jw_fine.py, results in build/runs/jw_sweep/), took for each filter the highest code whose rows hold at all three corners, and scaled the resistor's noise at vctrl by its transfer through the changed filter. The rows' columns give the least bw_min_mhz, the greatest bw_max_mhz and the least pm_min_deg over the three corners. The floor leaves out the bias and V-to-I terms.

| Filter (vp_lpf) and code | rj_ps, tt, slow, fast | bw_min_mhz | bw_max_mhz | pm_min_deg | Floor, tt, slow, fast |
|---|---|---|---|---|---|
| as built, code 4 | 8.44, 8.65, 10.02 | 4.26 | 4.74 | 62.7 | 4.58, 5.46, 3.91 |
| as built, code 6 | 7.75, 8.00, 9.12 | 5.24 | 5.78 | 61.6 | 4.28, 5.12, 3.65 |
| C2 a quarter (0.225 pF), code 7 | 6.89, 7.07, 8.10 | 5.00 | 5.66 | 68.8 | 3.84, 4.55, 3.30 |
| C2 0.3 times, code 7 | 6.93, 7.11, 8.14 | 5.07 | 5.72 | 68.3 | 3.86, 4.58, 3.31 |
| C2 a quarter and R 1.3 times (13 kOhm), code 4 | 6.87, 7.09, 8.05 | 5.11 | 5.69 | 70.3 | 3.86, 4.57, 3.30 |
| C2 a quarter, R 0.9 times and C1 twice, code 10 | 6.51, 6.72, 7.58 | 5.32 | 5.93 | 72.9 | 3.64, 4.32, 3.12 |

The place of the pole, not only the wider loop, makes the gain. At the same greatest bandwidth (5.95 to 5.97 MHz, R 1.05 or 0.95 times, code 7) a quarter C2 gives 6.72, 6.91 and 7.86 ps against 7.63, 7.89 and 8.97 ps with C2 as built, about 12 % less. Doubling C1 gains another 5 to 6 % at the cost of 28 pF of MIM capacitor, and the filters that reach 5.93 to 5.97 MHz leave little room for the fit's spread, so neither is proposed.

The fitted C2 is vp_lpf alone. The pump's and the V-to-I's capacitance and the wire on vctrl add to it in the loop and weigh more against a quarter of C2, which the row with C2 0.3 times covers. A smaller C2 also raises the vctrl ripple. The ripple's tone at 100 MHz follows the filter's impedance there, which rises from 1.7 to 5.8 kOhm with a quarter of C2, and the pump current, which is 1.28 times larger at code 7. That is about 12.5 dB more, so ref_spur would move from −63 to −67 dBc in the last loop runs (doc/notes/loop-runtime.md) to about −50 to −55 dBc against its −35 dBc. This is an estimate. The loop bench, the cold start and the model bench were not run with a changed vp_lpf.

### Conclusion

- Within the rows the reset code can rise from 4 to 6, and the estimate falls to 7.75, 8.00 and 9.12 ps at tt, slow and fast (model estimate with the extracted ring).
- C2 at a quarter of its value (xc2 12.2 µm square) with code 7, or with R 1.3 times as well (xr1 50.3 µm long) and the reset code kept, lowers it to about 6.9, 7.1 and 8.1 ps with a phase margin of 68 to 70 deg and 0.3 MHz below bandwidth_high. The loop bench must confirm the spur and the lock before vp_lpf, the ICP register's reset value in rtl/ and RESET_CODE in volute/loop.py are changed.
- No setting of the loop meets the 3.0 ps row. The ring, the resistor, the pump and the PFD alone leave 3.1 to 4.6 ps with the filters here, so the row needs less noise at the ring itself as well as at the V-to-I and the bias.
