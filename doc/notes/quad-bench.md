# Quadrature bench

benches/quad.py measures the I-to-Q spacing and the duty cycle at the output pins at 3.2 GHz after the duty trim search. It runs the blocks of vp_top that take part, connected as in analog/vp_top.sp, with vctrl forced.

| Part | Instances of vp_top | Notes |
|---|---|---|
| bias | xbias | bias core started from its own supply ramp (bias_start), ibcp and ibvm loaded by the loop bench's sink stand-ins |
| oscillator | xvi, xring | band and vctrl set by the bench |
| ring loads | xdiv4 on stage 1, xdummy on stage 3 | as in the product, so every stage sees its own load |
| outputs | xobuf, xduty | qen = 1, byp = 0, trim codes from the search, 100 fF per output pin |

The deck is a copy of volute_pll that keeps these instances and every wire estimate on a net they reach (netlist.keep_instances), so the ring nets keep c0p 25f, c1p 15f, e1p 15f and so on, and each output keeps its 10 fF. The cells come from $SIGNOFF_NETLIST, so the ring will be the extracted one once it is drawn. Every input port of volute_pll gets a source, and a port the bench does not know stops it.

## Operating point and start

Newton from the bias core alone does not reach the operating point of this deck at slow and fast. Every node is therefore started from the operating points of two parts of the deck, each run alone as the loop bench does it (ring: bias, V-to-I, ring and both vp_div4; detector: bias, V-to-I, ring, buffer and detector). In each trial's transient every such node is held by .ic through the operating point, except the trim sinks, their gates and their reference (vtn), which are left free so that they settle at the trial's own code (see below). All nodes also carry the same values as .nodeset for the comparator sweep, which is a DC analysis. At slow that sweep's first point converges only by source stepping, and only with a gmin of 1e-11 S, as in the vco bench.

Each run starts the ring with a 20 uA kick on c0p, released over 100 ps, and has a breakpoint every 6 ps over its first ns. The step limit is 6 ps (52 steps a cycle) with trapezoidal integration.

## Frequency

The band comes from the loop bench's preset for the oscillator part of vp_top (8 at tt, 4 at slow, 12 at fast), and vctrl starts at that preset's value. The first three trials of the search each measure the period over three cycles and move vctrl by ln(3.2 GHz × T) / (Kvco/f), with Kvco/f = 0.25 /V for the first step and the slope between the last two trials after that. Where a step would take vctrl out of the window (0.30 to 0.85 V), the band moves by one and vctrl by the 4 % of a band step, and the next step starts again from 0.25 /V. f_ghz is measured over the final run's eight cycles.

## Trim search

The search is that of rtl/vp_trim.sv: successive approximation from code 32, MSB first, and a high comparator output (duty above 50 %) clears the trial bit. I and Q are searched together. trim_end_code is 1 when either final code is 0 or 63.

The product waits 160 ns a step (SETTLE = 16 reference cycles). Two parts of the circuit need most of that time, so the bench cannot follow the trim in one transient at its step limit:

- The trim sinks' gates and their reference node vtn settle over tens of ns after a code step, because each bit moves up to 0.45 pF of gate between ground and vtn, and vtn is held only by a diode of a few uA. In a first version, which changed the code within one transient and averaged 0.6 ns later, the averaged difference moved by several mV over the next trials at tt, a few codes.
- The comparator resolves a one-code input (2 mV of averaged difference, 4 mV at its OTA) slowly, because its OTA drives about 100 fF with a fraction of a uA. In the same version the comparator read 1.5 ns after the averages were loaded onto its capacitors ignored inputs up to nine codes.

At 3 to 5 s of CPU a simulated ns, 160 ns a step would cost about an hour a run. The bench therefore splits each decision into what settles and what decides:

- Each trial is a run of its own whose operating point solves the trim sinks, their gates and vtn at its code, so they start settled, as after the product's wait. The other nodes are released from the start state at the first time point and reach their running state within the first ns.
- The detector's averaging network is a linear RC, and after the wait its difference equals the difference of the output means over whole periods. Each trial measures the means of ip, in, qp and qn over three whole periods of its own pair (from 1.0 ns on, when the means hold to 0.05 mV), and compares the difference with the comparator's flip point.
- The flip point is measured once from vp_duty's own outputs. The averaging nodes are tied through 100 Ohm to the common mode of their pair in the start state, a DC sweep moves the p side from -4 to +4 mV in 0.1 mV steps (a twentieth of a code), and the flip point is where dutyi or dutyq crosses vdd/2. The comparator has no positive feedback, so the point does not depend on the side it comes from. A sweep reaches balance by continuation. Operating points held near balance, tried as a bisection, did not converge at slow.

With `--wait NS` each trial instead runs NS ns and the decision is dutyi and dutyq at its end, as in the product. That mode is the check of the split (see Results).

## Measurement

After the last decision a final run at the final codes measures the pins ip, in, qp and qn over eight cycles from 1.0 ns, with at most 6 ps between points. iq_error_deg is the larger magnitude of the rising-edge and falling-edge spacing errors from 90 degrees (measure.iq_spacing), each measured apart, and duty_error_pct the worse distance of I or Q from 50 % (measure.duty_cycle at the differential zero crossing). vce_max and lv_max are the worst npn13G2 Vce and sg13_lv terminal voltage over every trial and the final run. cpu_s is the CPU time of every ngspice run the bench started.

## Extracted ring

Since the ring's layout key is in the configuration, the bench simulates the extracted ring. It runs outside CI from benches/quad.toml (`make quad`), because a run costs 240 to 880 s of CPU and the three corners and 30 samples take about 300 CPU minutes, twice CI's whole budget. The figures below are from `signoff sim benches/quad.toml quad --corner C --samples 0` at tt and fast and `signoff sim benches/quad.toml quad --corner slow --samples 30 -j 6` (build/runs/quad-ext-tt, quad-ext-fast and quad-ext-mismatch, commit 93cd15c, extracted ring with the other blocks as schematics).

| Figure | tt | slow | fast |
|---|---|---|---|
| iq_error_deg (rising, falling) | 0.167 (−0.126, +0.167) | 0.036 (−0.014, +0.036) | 0.174 (−0.174, +0.138) |
| duty_error_pct (I, Q duty) | 0.063 (49.996, 50.063) | 0.051 (50.009, 50.051) | 0.204 (49.796, 49.879) |
| trim_i, trim_q, trim_end_code | 32, 32, 0 | 32, 32, 0 | 31, 31, 0 |
| f_ghz (band, vctrl) | 3.191 (8, 0.360 V) | 3.178 (5, 0.405 V) | 3.198 (13, 0.380 V) |
| vce_max, lv_max (V) | 1.386, 1.219 | 1.352, 1.167 | 1.440, 1.278 |
| cpu_s | 488 | 568 | 237 |

The rows quadrature and duty are met at every corner.

### Mismatch at slow

24 of the 30 samples gave figures. Sample 14 stopped because the Q comparator's flip point lay outside the DC sweep of ±4 mV (meas out of interval), so its detector offset exceeds 4 mV, about two codes. Samples 16 and 18 stopped in the operating point of the detector part of the start state, and samples 20, 28 and 30 with ngspice errors that were not traced.

| Sample | I-to-Q error, rising and falling, deg | duty of I and Q, % | trim_i, trim_q | f_ghz |
|---|---|---|---|---|
| 1 | +1.55, -0.84 | 49.89, 49.22 | 34, 31 | 3.1871 |
| 2 | +3.39, +2.04 | 49.38, 48.99 | 33, 35 | 3.1840 |
| 3 | -1.03, -0.01 | 49.91, 50.18 | 25, 32 | 3.1528 |
| 4 | +3.93, +2.99 | 50.61, 50.33 | 30, 24 | 3.1842 |
| 5 | +2.86, +3.11 | 49.31, 49.37 | 33, 33 | 3.1865 |
| 6 | +1.83, +4.46 | 49.24, 50.02 | 36, 26 | 3.1580 |
| 7 | -8.05, -5.68 | 49.33, 50.02 | 28, 30 | 3.1726 |
| 8 | +4.11, +1.73 | 50.91, 50.24 | 28, 28 | 3.1854 |
| 9 | +3.86, -0.35 | 50.20, 49.07 | 27, 32 | 3.1730 |
| 10 | -3.07, -5.76 | 49.97, 49.25 | 33, 30 | 3.1814 |
| 11 | -0.10, -2.72 | 50.13, 49.42 | 33, 31 | 3.1835 |
| 12 | +0.45, +2.64 | 50.02, 50.61 | 30, 30 | 3.1782 |
| 13 | +4.16, +0.13 | 50.23, 49.14 | 33, 27 | 3.1769 |
| 14 | no value | | | |
| 15 | -2.37, +0.86 | 49.38, 50.24 | 31, 30 | 3.1786 |
| 16 | no value | | | |
| 17 | +4.69, +0.35 | 50.26, 49.04 | 27, 36 | 3.1867 |
| 18 | no value | | | |
| 19 | +4.03, +6.08 | 49.12, 49.72 | 40, 36 | 3.1784 |
| 20 | no value | | | |
| 21 | +4.46, +1.91 | 49.86, 49.18 | 33, 28 | 3.1753 |
| 22 | +4.18, +3.70 | 49.77, 49.64 | 37, 25 | 3.1989 |
| 23 | +0.45, -2.00 | 49.84, 49.19 | 32, 30 | 3.1763 |
| 24 | -3.80, -2.28 | 49.82, 50.24 | 37, 33 | 3.1771 |
| 25 | +1.49, +1.03 | 50.13, 50.02 | 32, 27 | 3.1465 |
| 26 | -0.44, +1.08 | 49.41, 49.87 | 34, 31 | 3.1784 |
| 27 | +1.67, +4.93 | 49.80, 50.76 | 31, 30 | 3.1697 |
| 28 | no value | | | |
| 29 | -4.28, +0.56 | 49.19, 50.57 | 38, 32 | 3.1755 |
| 30 | no value | | | |

- quadrature_mismatch fails in 16 of the 24 samples, worst 8.05 degrees (sample 7), median 3.89 degrees.
- duty_mismatch is met by every sample that ran, worst 1.01 % (sample 2), median 0.75 %.
- The skew that the duty trim cannot reach, half the sum of the rising and falling errors, has a mean of +0.87 degree and a standard deviation of 2.8 degrees over the samples. The plan's budget gave mismatch 1.5 degrees at three standard deviations, so the ring's stages 0 and 2 and the two buffer paths match about five times worse than planned. Their devices are Nx=1 npn13G2, each with the kit's independent 10 % area error.
- The frequency search leaves most samples 0.3 to 1 % below 3.2 GHz and three (3, 6 and 25) 1.0 to 1.7 % below.
- The 24 samples took 15021 s of CPU (517 to 884 s each) while the machine also ran CI.

A fix needs larger or more devices in the ring's and the buffer's signal paths, or an I-to-Q detector and trim besides the duty trim. Neither was tried, so the row stands in signoff/pending with these figures.

## Results on the schematic ring

Schematic figures from `signoff sim signoff/volute.toml quad --corner C --samples 0 --out build/runs/quad-C-parts` at commit 3eaa08d. The band step added after it (commit 70e00b1) does not act at these corners, where vctrl stays inside the window. The flip points at tt and fast sit at the midpoint of one 0.1 mV step of the sweep, the resolution of the linear interpolation there.

| Figure | tt | slow | fast |
|---|---|---|---|
| iq_error_deg | 0.083 | 0.931 | 0.024 |
| I-to-Q error on rising and falling edges, deg | +0.083, +0.015 | +0.931, -0.712 | +0.010, +0.024 |
| duty_error_pct | 0.271 | 0.393 | 0.023 |
| duty of I and Q, % | 49.752, 49.729 | 50.066, 49.607 | 50.021, 50.023 |
| trim_i, trim_q | 31, 31 | 32, 31 | 32, 32 |
| trim_end_code | 0 | 0 | 0 |
| comparator flip points I and Q, mV | -0.05, -0.05 | -0.004, +0.011 | -0.05, -0.05 |
| f_ghz | 3.1966 | 3.1983 | 3.1985 |
| band, vctrl (V) | 8, 0.673 | 4, 0.713 | 12, 0.524 |
| vce_max, V (device) | 1.385 (x1.xobuf.xqsqb) | 1.352 (x1.xobuf.xqsqb) | 1.433 (x1.xdiv4.xqfpt) |
| lv_max, V (device) | 1.217 (x1.xring.xs3.xmb3) | 1.164 (x1.xring.xs3.xmb2) | 1.275 (x1.xring.xs3.xmb2) |
| cpu_s | 497 | 545 | 248 |

The same corners at commit 4146f60, which started from the loop bench's oscillator part (build/runs/quad-tt-final, quad-fast-final and the nominal run of quad-slow-mismatch), gave 0.555, 0.653 and 0.023 degrees and 0.256, 0.307 and 0.191 % of duty error, with codes 32 and 31, 31 and 32, and 31 and 31. The start state moves the averaged difference at code 32 by a few tenths of a mV, enough to move a code where code 32 lies this close to the flip point.

The first three trials move vctrl, and every trial after them runs within 0.03 % of 3.2 GHz. f_ghz is read over the final run's eight cycles from 1.0 ns, where the ring is still a little warmer or cooler than in steady state.

At tt, slow and fast the averaged difference at code 32 lies within 0.1 code of the comparator's flip point on both outputs, so the search ends on 31, 32 or 33 depending on effects far below a code, and a code step is 1.4 to 2.5 mV of averaged difference (about 0.25 % of duty). The SAR keeps the highest code whose trial decided low, so the duty after trim sits up to one code below the flip point. When I and Q end one code apart, their edges move by about 0.25 % of a period in opposite directions, which is the 0.5 to 0.9 degree spacing error at slow and in the earlier tt run. Without mismatch the buffer adds almost nothing to the spacing (fast, both codes 32: 0.02 degree).

The split was checked at tt with `--wait 160`, in which every trial runs 160 ns from its own operating point and the comparator outputs are read at its end, as the logic reads them (`signoff sim build/quadcheck.toml quad --corner tt --samples 0`, a development configuration, not committed, whose command is a copy of the bench from before its first commit with `--wait 160`; in that copy only the bias core was held, which converges at tt). signoff stopped it at its 30-minute bound after four of the six trials, at about 8 minutes of wall time a trial on the loaded machine, so no final figures came from it. In those four trials (codes 32, 16, 24 and 28 on both outputs) dutyi and dutyq after 160 ns agreed with the decision that the flip point gives on the same trial's means every time, including code 32, where the averaged difference of I was 0.09 code above the flip point. The copy averaged Q between I's crossings, so only the I means are compared below. The means after 160 ns were about 10 % smaller than the bench's means 1 to 2 ns after the start (at code 28, -6.3 mV against -7.1 mV on I), which moves a decision only where the trial is within a tenth of a code of the flip point. The slow part of that change was not traced.

## Mismatch on the schematic ring

Schematic figures from `signoff sim signoff/volute.toml quad --corner slow --samples 8 -j 2 --out build/runs/quad-slow-mismatch` at commit 4146f60, eight of the 30 samples, because a sample took 8 to 11 minutes of wall time on the loaded machine. Sample 3 gave no value (see the failures below); its line comes from the bench after that fix, run by hand in build/runs/s3full with sample 3's header and netlist.

| Sample | I-to-Q error, rising and falling, deg | duty of I and Q, % | trim_i, trim_q | flip points I and Q, mV | f_ghz | vce_max, V | lv_max, V | cpu_s |
|---|---|---|---|---|---|---|---|---|
| 1 | +2.24, -1.54 | 49.60, 48.56 | 37, 36 | +0.752, -1.946 | 3.1913 | 1.350 | 1.166 | 494 |
| 2 | +1.02, -0.18 | 49.60, 49.27 | 31, 31 | +0.063, -2.750 | 3.1944 | 1.366 | 1.167 | 648 |
| 3 (by hand, commit 3eaa08d) | -0.97, +0.72 | 49.49, 49.98 | 29, 35 | -1.748, -0.149 | 3.1873 | 1.368 | 1.170 | 630 |
| 4 | -1.18, +3.02 | 49.04, 50.20 | 44, 29 | -0.746, +0.859 | 3.1946 | 1.371 | 1.169 | 577 |
| 5 | +0.09, -4.37 | 50.62, 49.38 | 20, 30 | -2.349, -1.659 | 3.2012 | 1.365 | 1.172 | 578 |
| 6 | -1.85, +2.84 | 49.95, 51.26 | 32, 21 | +0.100, -0.950 | 3.1852 | 1.371 | 1.158 | 568 |
| 7 | -6.68, -1.72 | 48.99, 50.34 | 31, 28 | -2.550, -1.151 | 3.2100 | 1.413 | 1.160 | 849 |
| 8 | -0.43, -0.23 | 49.62, 49.67 | 35, 33 | +0.449, +0.652 | 3.1522 (vctrl at 0.85 V) | 1.375 | 1.167 | 765 |

quadrature_mismatch fails in three of the eight samples: 3.02 degrees (sample 4), 4.37 degrees (sample 5) and 6.68 degrees (sample 7). Sample 8 ran 1.5 % below 3.2 GHz, because vctrl reached the top of the window in band 4 (see the failures below), so its figures are not at the specification's frequency. duty_mismatch is met by every sample that ran, the worst 1.44 % (sample 1).

The spacing error of each sample has two parts. Half the difference of the rising and falling errors follows the difference of the I and Q duties after trim (1.24 % in sample 5, 2.2 degrees on each edge, in opposite senses), and half their sum is a skew that the duty trim cannot reach (-4.2 degrees in sample 7, -2.1 degrees in sample 5, +0.9 degree in sample 4), from the mismatch of the ring's stages 0 and 2 and of the two buffer paths.

The duty after trim is further from 50 % than the detector's offset explains. The flip points reach 2.75 mV, about 1.3 codes or 0.35 % of duty, but the duty ends up to 1.44 % away. The detector averages each single-ended output, so any static difference between the two outputs of a pair is trimmed as if it were duty. In the final runs the high levels of the two outputs of a pair differ by up to 2.7 mV (sample 4, I) and their swings by up to 3 mV (sample 2, Q), against less than 0.7 mV without mismatch; 2 mV of such a difference is about one code. This is the likely main cause, but it was not separated from the others (the comparator's offset and the mean-to-crossing relation of each pair's edges) by a run.

Candidate fixes, none tried: a detector that compares crossing times rather than single-ended means (for example, a limiting stage ahead of the averaging), better matched driver loads in vp_obuf (the 89 Ohm rppd is 4 um by 1.1 um), and for the skew, larger devices in the selector and driver pairs. The duty limit holds with 0.56 % of margin in the samples that ran, while the quadrature limit fails, mostly through the skew in sample 7.

## Run time

The bench does not meet the aim of 60 s of CPU a run. A run simulates seven transients of 2.3 to 4.2 ns (15 ns in all, each with its own start and 1 ns of breakpoints every 6 ps), seven operating points and an 81-point DC sweep. cpu_s was 497 s (tt), 545 s (slow) and 248 s (fast) in the runs of the table, and 494 to 648 s for the mismatch samples, while the machine carried a load of 5 to 6 on its 8 cores. An earlier version with the same transients but no held start took 90 to 103 s at tt on a quieter machine (build/runs/r2-tt1), so about half of the figures above is load. The iteration count is the fixed part: about 4000 Newton iterations a trial at tt (rusage in a copy of the deck).

At 100 s a run on a quiet machine, three corners and 30 samples cost 55 CPU minutes, against about 50 left in CI's 150. Under the load seen here they cost four to five times as much. The levers not yet taken, each to be checked against the decisions:

- a shorter start, with breakpoints over less than the first ns, since each trial pays it again;
- two periods averaged in place of three, and six measured in place of eight;
- reltol, left at the default here, and a coarser DC sweep with interpolation.

## Design failures met on the way

- A step limit of 12 ps while the detector's average settled, with breakpoints every 6 ps only where the ring was measured, stopped tt with 'Timestep too small' at x1.xbias.xqref, x1.xvi.xqfa or x1.xbias.xq1, 0.4 to 4 ns after a change to the coarse step, whether the trim code stepped there or not. With 6 ps throughout the same deck ran. The bench keeps 6 ps, and a coarse step is not used anywhere.
- With the first version's single transient (code steps within the run, average loaded onto the detector's capacitors through 100 Ohm, comparator read 1.5 ns later), the search at tt ended at codes 3 and 0 with duty 45.1 % and 44.5 %. The comparator held its previous state for inputs up to nine codes, and the averaged difference lagged each code step by several codes. This led to the split of each decision described above.
- meas avg over a window bounded by I's crossings read the Q means 1.8 mV (about one code) off at tt, because the part steps at the window's ends carry Q at full swing. Each pair is now averaged between its own crossings, where its outputs sit at mid-swing, and I and Q then agreed to 0.1 mV at tt.
- The operating point failed at slow and fast when only the bias core was held ('Transient op failed' after gmin and source stepping), as the loop bench had found for decks with the detector. Nodesets on every node from the two parts' operating points mended fast. At slow the first operating point then converged by source stepping with a gmin of 1e-11 S (1e-10 S failed), but the trials' operating points each took about 2.5 minutes, and from the third trial on they failed ('Transient solution failed'), so the trials read no means (`signoff sim signoff/volute.toml quad --corner slow` at commit 02bb6e8, stopped). Holding every node but the trim sinks by .ic mended the trials.
- In sample 3 of the first mismatch run at slow the loop bench's oscillator part (bias, V-to-I, ring, both vp_div4 and the buffer) failed its operating point after gmin and source stepping, so the sample gave no value. A gmin of 1e-11 S or trapezoidal integration in that part deck did not help. The detector part and a part of bias, V-to-I, ring and both vp_div4 alone converged in that sample, and the bench now starts from those two.
- In sample 8 of the same run the ring ran at 3.07 GHz in band 4 at the preset's 0.73 V, and vctrl stopped at the window's top (0.85 V) at 3.152 GHz, 1.5 % low. The bench now moves the band by one where a correction would take vctrl out of the window (BAND_STEP, 4 % a band), and uses the default slope for the next correction. Run by hand in build/runs/s8band with sample 8's header and netlist at commit 70e00b1, the sample moved to band 3 and ran at 3.1968 GHz with vctrl at 0.674 V, and gave 0.29 degree (rising -0.29, falling -0.25), duty 49.57 % and 49.58 % (codes 35 and 33), vce_max 1.375 V, lv_max 1.171 V and 688 s of CPU.
- A bisection of operating points with the averaging nodes held near balance, in place of the DC sweep, did not converge at slow within three minutes of dynamic and true gmin stepping, as the detector's own bench had found at tt (doc/notes/duty-detector.md). The DC sweep stays.
