# Model parameters from the block benches

The real-number model and the Python loop model take their parameters from one file per corner. The model bench (benches/model.py, bench `model`) measures the blocks on their schematics at the corner that signoff hands it, fits the model's parameters in volute/fit.py, writes the file as volute.params in the run folder, and reads it back to compute the loop rows. The loop bench calls the same `fit.measure(env)` and `params.write(path, parameters)` at its own corner, because benches share no results.

Every figure in this note is a model figure whose parameters come from schematic simulations. No block is drawn yet.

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

bw_min_mhz and bw_max_mhz are the least and greatest -3 dB frequency of the jitter transfer over all points, and pm_min_deg the least phase margin.

cold_lock_us runs model/tb_cold.sv in Icarus with the file just written, at each ratio, and prints the worst. When the model's bench is not in the project, or the model does not lock at a ratio, the figure is not printed and the bench says why.

## Results

RESULTS_TABLE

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

tests/faults/lpf_short_resistor.patch draws the zero resistor at a quarter of its length. The fit then reads R = 2.56 kOhm (filter deck at tt). On a copy of the project with the patch applied, `signoff sim signoff/volute.toml model --corner tt` printed bw_min_mhz = 2.13, bw_max_mhz = 2.28 and pm_min_deg = 27.6, so bandwidth_low and phase_margin both fail. The [[fault]] entry names phase_margin.
