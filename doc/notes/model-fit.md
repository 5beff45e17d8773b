# Model parameters from the block benches

The real-number model and the Python loop model take their parameters from one file per corner. The model bench (benches/model.py, bench `model`) measures the blocks on their schematics at the corner that signoff hands it, fits the model's parameters in volute/fit.py, writes the file as volute.params in the run folder, and reads it back to compute the loop rows. The loop bench calls the same `fit.measure(env)` and `params.write(path, parameters)` at its own corner, because benches share no results.

The loop figures in this note are model figures, and the block figures are schematic figures. No block is drawn yet.

## Measurements

Each block is measured by a lean ngspice deck with `set num_threads=1`, on the corner's netlist and header, with its next stage as load.

| Part | Deck | What is read |
|---|---|---|
| Bias | vp_bias alone, supplies ramped from 0 V | vmid |
| Ring | vp_vi, vp_ring, with vp_obuf (100 fF per side), vp_div4 on taps 1 and 3, vp_c2c, and the wire estimates of vp_top | period of c0p-c0n at each band and vctrl, and the centring step |
| Pump | vp_bias and vp_cp, supplies ramped from 0 V, then UP or DN held on code by code with the output held at the N = 32 lock point | up and down current of every code |
| Phase detector | vp_pfd and vp_cp at code 5, ref through 50 Ohm, fb through an inverter | reset pulse width with edges together, delay from a leading ref edge to half the UP current |
| Filter | vp_lpf alone, AC from 10 kHz to 100 MHz at the lock point | R, C1 and C2 fitted to the admittance |
| Divider | vp_div4, vp_c2c and vp_tspc at N = 32, driven by a differential sine at the tap's measured levels through 100 Ohm | delay from the tap's rising edge to the feedback edge that it makes |

The ring, phase detector and divider decks take their bias from the vco bench's stand-in (tail reference, V-to-I and pump reference currents as a bandgap voltage over rppd, so they follow the corner's sheet resistance and temperature coefficient), with vmid from the bias block's own ramp. With vp_bias in these decks the operating point ends in NaN at slow and at fast, also with .nodeset lines from the bias block's ramp. With .ic lines it converges, but vbn then moves by 3% within 1.5 ns while the ring runs. The pump deck, which sets the loop gain through the pump reference, keeps vp_bias and starts it by the same supply ramp as the bias block's own deck, because its plain operating point also ended in NaN at slow at one vctrl.

The ring is measured in three transients, each started from its own operating point with a current kick:
- at vmid, bands 0, 1, 2, 4, 8, 16 and 31;
- at vmid, the band that the five-step search ends on for N = 24, 28 and 32 and its slower neighbour, from the table fitted to the first run, then ctr = 40 in the N = 32 band;
- at vmid + 0.1 V, the band chosen for each ratio and both end bands.

If a measured neighbour moves a search to a band not yet measured, another run at vmid follows (at most three).

## Fit

- The band period at vmid is fitted by least squares as linear in the five bank bits plus a term in the square of the band number. Measured bands keep their measured frequency, and the file's comments list which bands are measured and which are fitted.
- Kvco/f is the slope of ln f from vmid to vmid + 0.1 V in the measured bands, linear in band number between them. A frequency error of 0.1% moves it by 0.01/V.
- ctr_step is the fractional change from ctr = 32 to 40 divided by 8, read 0.5 ns after the code change. The ring's slower thermal settling is not waited for.
- The filter's admittance Y is fitted through Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2, which is linear in C1 + C2, R C1 C2 and R C1. The bench fails when the fitted network misses the simulated admittance by more than 2% at any point.
- The window (0.30 and 0.85 V) and the monitor thresholds (0.45 and 0.70 V) are written as designed. vmid is the bias block's own.

Each fit has a known-answer test in tests/test_fit.py, and the reader refuses a missing record, an unknown key or a malformed line (tests/test_params.py).

## Loop rows

For every ratio (N = 24, 28 and 32), every band that reaches N x 100 MHz with vctrl inside the window is an operating point. Each point is a linear loop (volute/loop.py) with:
- the mean of the up and down current of code 5, the register's reset value that the sequencer applies;
- the filter's fitted R, C1 and C2;
- Kvco = (Kvco/f of that band) x N x 100 MHz;
- a delay of half a reference period plus the PFD delay and the divider delay.

bw_min_mhz and bw_max_mhz are the least and greatest -3 dB frequency of the jitter transfer over all points, and pm_min_deg the least phase margin. Kvco/f is measured in the searched band of each ratio, and the other bands that reach it take the interpolated value, because measuring every such band at two vctrl points would double the ring's share of the CPU budget.

cold_lock_us runs model/tb_cold.sv in Icarus with the file just written, at each ratio, and prints the worst. When the model's bench is not in the project, or the model does not lock at a ratio, the figure is not printed and the bench says why.

## Results

Model figures from `signoff sim signoff/volute.toml model --corner CORNER` at commit 1215994 (slow and fast) and 617de8c (tt, the same figures as at 1215994), with parameters from the schematics. The parameter files are kept as tests/cases/model_tt.params, model_slow.params and model_fast.params.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| bw_min_mhz | at least 3 | 4.53 | 4.23 | 4.95 |
| bw_max_mhz | at most 6 | 4.89 | 4.87 | 5.19 |
| pm_min_deg | at least 55 | 63.4 | 63.1 | 62.8 |
| cold_lock_us (stretch) | at most 10 | 6.74 | 6.72 | 6.72 |
| Operating points (N and band) | | 13 | 13 | 16 |
| Bands searched for N = 24, 28, 32 | | 16, 12, 8 | 11, 7, 3 | 23, 17, 12 |
| Band 0 and 31 at vmid, GHz | | 4.37, 1.69 | 3.65, 1.42 | 5.13, 1.99 |
| Kvco/f of bands 0 and 31, 1/V | | 0.243, 0.260 | 0.230, 0.257 | 0.254, 0.269 |
| Pump code 5 up and down, uA | | 70.5, 72.7 | 62.9, 62.7 | 79.5, 82.2 |
| R, C1, C2 | | 10.0 kOhm, 28.0 pF, 0.90 pF | 11.2 kOhm, 30.9 pF, 0.99 pF | 8.94 kOhm, 25.2 pF, 0.81 pF |
| PFD reset pulse, ps | | 184 | 220 | 148 |
| PFD delay to pump current, ps | | 492 | 686 | 366 |
| Divider delay, tap to fb, ps | | 521 | 686 | 410 |
| ctr_step, % a code | | 0.311 | 0.310 | 0.310 |

The product of pump current and R holds within 1% over the corners (0.706, 0.706 and 0.710 V with the up current), so the bandwidth moves mostly with Kvco/f and C1.

CPU seconds of each part, from the bench's own count (the ngspice runs and the script). The whole command took 135 s at tt, 158 s at slow and 173 s at fast (user and system time of `signoff sim` at commit 1215994), on a machine shared with other simulations. The tt run at 617de8c took 116 s, with the ring at 90 s.

| Part | tt | slow | fast |
|---|---|---|---|
| Bias ramp (vmid) | 2.2 | 2.1 | 2.2 |
| Ring (three or four transients) | 104.5 | 118.7 | 134.6 |
| Pump | 8.1 | 8.8 | 9.9 |
| Phase detector | 6.4 | 8.5 | 8.5 |
| Filter | 0.4 | 0.5 | 0.4 |
| Divider | 9.5 | 15.2 | 13.1 |
| Loop model | 0.1 | 0.2 | 0.2 |
| Cold start, three ratios | 0.8 | 1.1 | 1.2 |

At slow a fourth ring transient ran, because the measured neighbours moved a search by one band.

## Run cost

Each transient deck of the fit ends by echoing its last time point and ngspice's count of time points, and the bench logs them beside the deck's wall and CPU time (`ring_mid: 51.8 s, CPU 51.8 s, 7.08 ns simulated in 2208 time points`). CPU seconds move by up to 40 % with the machine's load, so runs are compared by simulated time and time points. A ring deck costs about 23 ms of CPU a time point, and about 4.3 s to load the netlist (2.5 s) and find its operating point (1.8 s), from `rusage everything` on ring_ctr at tt. A pump time point costs about 4 ms and a phase detector time point about 6 ms.

Two decks were shortened:
- The pump deck held code 0 UP from the start of the ramp, and its current read 40.3804 uA from 11 us on, the value of its first slot at 25 us. The slots now start at 12 us. The slots themselves stay 0.2 us long, because the DN current of code 15 still moves by 1.5 % between the 50 ns windows that end 150 ns and 200 ns into its slot.
- The phase detector's two edge pairs are now 5 ns apart instead of a reference period. The fb edge that lags by 2 ns still comes 0.5 ns before ref falls, and the second pair's reset pulse and pump current are read as before.

The ring decks were not changed. Their band frequencies must hold within 0.05 %, and Kvco/f within 1 %, which is 0.025 % on the ratio of the two frequencies that give it. A band step leaves a transient that is larger than that for well over the present 0.6 ns settle. In the ring_mid deck at tt, with every band held 2.5 ns, a whole period differed from the mean of the last four periods of its band as follows (plus means a longer period):

| Step | at 0.2 to 0.3 ns | at 0.4 to 0.5 ns | at 0.6 ns | at 1 ns |
|---|---|---|---|---|
| kick, band 0 | +0.17 % | +0.07 % | +0.05 % | +0.02 % |
| 0 to 1 | -0.01 % | -0.01 % | 0.00 % | 0.00 % |
| 1 to 2 | +0.12 % | +0.02 % | 0.00 % | 0.00 % |
| 2 to 4 | -0.37 % | -0.17 % | -0.15 % | -0.08 % |
| 4 to 8 | -0.13 % | -0.10 % | -0.07 % | -0.05 % |
| 8 to 16 | -0.15 % | -0.05 % | -0.03 % | -0.02 % |
| 16 to 31 | | +0.10 % | +0.04 % | +0.01 % |

A shorter settle, fewer start cycles or a point moved into another run can therefore move a measured band by more than its tolerance, and a Kvco/f by several percent. The ring keeps its 22.5 ns at tt in five runs. The time step cannot be traded either. With n steps a cycle the trapezoidal rule reads a frequency low by about (2 pi / n)^2 / 12, 0.13 % at n = 50, and the vco bench's probe (70 steps a cycle) and its first run (50) read band 0 at 0.85 V 0.05 % apart.

| Deck | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| ring_mid | 7.08 ns, 2208 | 7.08 ns, 2208 | 6.62 ns, 2071 | 6.62 ns, 2071 |
| ring_mid1 | 6.79 ns, 1421 | 6.79 ns, 1421 | 5.79 ns, 1216 | 5.79 ns, 1216 |
| ring_mid2 | 2.32 ns, 499 | 2.32 ns, 499 | 2.20 ns, 479 | 2.20 ns, 479 |
| ring_ctr | 1.02 ns, 228 | 1.02 ns, 228 | 0.98 ns, 216 | 0.98 ns, 216 |
| ring_high | 5.31 ns, 1469 | 5.31 ns, 1469 | 4.98 ns, 1577 | 4.98 ns, 1577 |
| pump | 31.4 us, 2335 | 18.4 us, 1685 | 31.4 us, 2351 | 18.4 us, 1701 |
| pfd | 14.0 ns, 1438 | 9.0 ns, 938 | 14.0 ns, 1438 | 9.0 ns, 938 |
| chain | 8.50 ns, 1726 | 8.50 ns, 1726 | 5.50 ns, 1117 | 5.50 ns, 1117 |
| Time points, all decks | 11324 | 10174 | 10465 | 9315 |
| CPU of the command | 187 s | 214 s | 257 s | 245 s |

The CPU row is the user and system time of `signoff sim` and follows the machine's load (the tt run after the change shared the machine with a vco run and other simulations, and its ring decks ran 20 to 50 % slower for the same time points). By time points weighted with their cost, the two changes save about 6 s of the fit's 180 s at tt, about 3 %. The figures did not move:

| Figure | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| bw_min_mhz | 4.2823 | 4.2823 | 4.4519 | 4.4519 |
| bw_max_mhz | 4.5678 | 4.5678 | 4.7379 | 4.7379 |
| pm_min_deg | 63.315 | 63.315 | 62.717 | 62.718 |
| cold_lock_us | 6.754 | 6.754 | 8.074 | 8.074 |
| pump_code_fit | 4 | 4 | 5 | 5 |

In volute.params at tt the band table, Kvco/f, ctr_step, filter, reset pulse and divider delay are unchanged. Pump currents moved by at most 0.04 % (code 14 DN) and delay_pfd from 571.9 to 571.7 ps. At fast the same holds with at most 0.02 % on the pump currents and delay_pfd from 408.8 to 408.7 ps.

The runs were `signoff sim signoff/volute.toml model --corner CORNER --samples 0 --out build/runs/h3_base_model_CORNER` before the change and `... --out build/runs/h3_new_model_CORNER` after, on the extracted ring. The fast run before the change was made from a copy of the project with the original decks, and printed the same figures and parameters as the last CI run. At slow only the run after the change was made (`--out build/runs/h3_new_model_slow`), against the last CI run of the same circuits. Its figures are the same (bw_min_mhz 4.2627, bw_max_mhz 4.5272, pm_min_deg 63.14, pump_code_fit 3, cold_lock_us 6.744), the pump currents moved by at most 0.17 % (code 14 DN) and delay_pfd from 797.4 to 797.0 ps.

## Problems met

### First period after a band step
A band step kicks the ring's phase through the switches' charge. At tt and vmid, stepping from band 12 to band 17 and measuring one period after 0.2 periods gave 2.412 GHz, and the next three periods 2.3428, 2.3427 and 2.3420 GHz. The bench now waits one whole period after a band step before it measures.

### Half periods
Measuring half a period (one zero crossing of c0p-c0n to the next) after a band step read 0.3% high against whole periods in bands 16 and 17. The step leaves an offset that decays over nanoseconds and makes alternate half periods unequal. The bench measures whole periods.

### Operating point of the divider chain
With the PFD held in reset as the load on fb, the chain's run took four times as long as without it. With the PFD out of reset and ref held low, and with an inverter load alone, the operating point failed in gmin and source stepping. A 1 GOhm shunt (`rshunt=1e9`) lets it converge, and fb is loaded by an inverter of the PFD's input size.

### Phase detector state at the start
The PFD's operating point can leave UP set, and then the first pair of edges gives no reset pulse (the width read negative at slow). hold resets the PFD until 1 ns before the first edges.

### Pump current at the UP edge
The pump's output current first swings about 70 uA the wrong way for some 100 ps after UP rises, by charge injection, before it settles near 70 uA. The PFD delay is therefore taken to the first rising crossing of half the current that UP settles to within the same deck.

## Filter fault

tests/faults/lpf_short_resistor.patch draws the zero resistor at a quarter of its length. On a copy of the project at commit 1215994 with the patch applied, `signoff sim signoff/volute.toml model --corner tt` fitted R = 2.56 kOhm and printed bw_min_mhz = 2.15, bw_max_mhz = 2.23 and pm_min_deg = 27.7 (cold_lock_us 7.42), so bandwidth_low and phase_margin both fail. The [[fault]] entry names phase_margin.
