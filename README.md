# volute-pll

volute-pll is a clock-multiplier IP in IHP SG13G2 for the transmit side of a serial line card. It multiplies a clean 100 MHz reference by N = 24, 28 or 32 and drives quadrature CML clocks at 2.4, 2.8 or 3.2 GHz into 100 fF per side. The loop is an integer-N charge-pump PLL with a four-stage npn13G2 CML ring, a 5-bit band bank and tracking bias, so that Kvco/f, the CML swing and the product of pump current and filter resistance are set by ratios.

```
 ref ─► PFD ─UP/DN─► CP ─► filter ─vctrl─┬─► V-to-I ─► ring core + band bank ─► tap EFs ─┬─► output buffer ─► I, Q
         ▲                                └─► vctrl monitor                              │       └─► duty detector
         └── TSPC ÷6/7/8 ◄── CML-to-CMOS ◄── CML ÷2 ÷2 ◄─────────────────────────────────┘
 bias: bandgap, Vbg/R currents for every block
```

Every analog block is a hand-written ngspice subcircuit on the kit's devices in analog/, one block a file. analog/vp_top.sp joins them as volute_pll with estimated wire capacitance on each routed net. The control logic is synthesisable SystemVerilog in rtl/ (sequencer, band search by frequency count, duty trim, lock and loss-of-lock detection, reference monitor, background centring and the register block, doc/registers.md). model/ holds a real-number SystemVerilog model of pump, filter, banded ring with its centring DAC and divider, which wraps the real logic and runs in Icarus. The ring core and band bank are drawn by layout/vp_ring.py, DRC clean and LVS matched in signoff/vp_ring.toml (doc/notes/ring-layout.md), and every bench of signoff/volute.toml simulates their extracted netlist. doc/datasheet.md is the datasheet for the chip team that integrates the IP. The logic goes through the kit's stock OpenROAD flow by flow/run.sh, which runs outside CI because of its CPU time (`make flow`, doc/notes/flow.md). volute/jitter.py estimates the random jitter from .noise and the extracted ring's impulse sensitivity (doc/notes/jitter.md), and the estimate misses its row (signoff/pending).

## Results

Figures from the benches of signoff/volute.toml at the corners of signoff/volute.limits.toml (`signoff sim signoff/volute.toml BENCH --corner CORNER` runs one). The ring core and band bank are simulated from their extracted layout (capacitance only) in every bench, with the other blocks as schematics with wire estimates, so a figure marked extracted ring comes from such a deck. Figures marked model come from the real-number or the linear loop model with parameters measured by the same bench at that corner.

| Figure | Limit | tt | slow | fast | Bench, kind |
|---|---|---|---|---|---|
| Highest frequency of the drawn ring alone, band 0 at vctrl = 0.85 V | at least 3.3 GHz | 5.09 GHz | 4.31 GHz | 5.91 GHz | ring (signoff/vp_ring.toml), extracted ring |
| Lowest frequency, band 31 at vctrl = 0.30 V | at most 2.3 GHz | 1.68 GHz | 1.43 GHz | 1.97 GHz | vco, extracted ring |
| Highest frequency, band 0 at vctrl = 0.85 V | at least 3.3 GHz | 5.08 GHz | 4.31 GHz | 5.91 GHz | vco, extracted ring |
| Smallest overlap of adjacent bands | at least 0 | 225 MHz | 189 MHz | 274 MHz | vco, extracted ring |
| Kvco/f at mid-window, bands 0, 16, 31 | 0.25/V within 15% | 0.244, 0.258, 0.257 | 0.240, 0.258, 0.257 | 0.247, 0.265, 0.265 | vco, extracted ring |
| Worst npn13G2 Vce, ring and V-to-I | at most 1.5 V | 1.33 V | 1.21 V | 1.42 V | vco, extracted ring |
| Worst sg13_lv terminal voltage, ring and V-to-I | at most 1.3 V | 1.20 V | 1.14 V | 1.26 V | vco, extracted ring |
| Worst sg13_lv terminal voltage, supply ramp from 0 V | at most 1.3 V | | | 1.26 V | ramp, extracted ring |
| Jitter-transfer bandwidth, least and greatest over N and bands, pump code 4 | 3 to 6 MHz | 4.28, 4.57 MHz | 4.26, 4.53 MHz | 4.45, 4.74 MHz | model, model fitted to the extracted ring |
| Phase margin with the sampling delay, least | at least 55 deg | 63.3 deg | 63.1 deg | 62.7 deg | model, model fitted to the extracted ring |
| Random jitter, 10 kHz to 50 MHz at 3.2 GHz (estimate) | at most 3 ps rms (2.5 stretch) | 8.45 ps (missed) | 8.67 ps (missed) | 10.01 ps (missed) | jitter, extracted ring, .noise and impulse sensitivity (CI run of commit a2e081d) |
| Cold start to lock, band search included, worst N (stretch) | at most 10 us | 6.75 us | 6.74 us | 8.07 us | model, model fitted to the extracted ring |
| Locked, from preset codes and a 0.2 ns reference step | 1 | 1 | 1 | 1 | loop, settle and check runs, extracted ring |
| Lock time | | 570 ns | 660 ns | 570 ns | loop, settle run, model oscillator fitted to the extracted ring |
| Static phase error | at most 25 ps | 12.9 ps | 1.7 ps | 10.9 ps | loop, settle run, model oscillator fitted to the extracted ring |
| Held-vctrl balance of PFD and pump (fb later is positive) | | +15.1 ps | −4.3 ps | +16.6 ps | loop, balance run, schematic |
| Reference spur, worse of two readings | at most −35 dBc | −54.2 dBc | −50.9 dBc | −44.6 dBc | loop, check run's output edges over its last five cycles, extracted ring (CI run of commit a2e081d) |
| Reference spur from the vctrl ripple | | −66.1 dBc | −64.6 dBc | −67.0 dBc | loop, settle run, model oscillator fitted to the extracted ring |
| Model step response against the transistors | at most 20 % | 1.5 % | 1.7 % | 2.0 % | loop, settle run and model |
| 32 output cycles in every feedback period, correction of the right sign | | both | both | both | loop, check run, extracted ring |
| Power, both supplies | at most 90 mW at tt | 67.0 mW | 57.7 mW (not bound) | 77.1 mW (not bound) | loop, check run, extracted ring |
| Worst npn13G2 Vce, whole deck | at most 1.5 V | 1.39 V | 1.35 V | 1.43 V | loop, check run, extracted ring |
| Worst sg13_lv terminal voltage, whole deck | at most 1.3 V | 1.31 V (missed, PFD fb receiver) | 1.24 V | 1.37 V (missed, PFD) | loop, check run, extracted ring |
| Count error, next faster band at vctrl = vdd | at most 0.1 | 0.0065 | 0.0040 | 0.0133 | loop, rail run, extracted ring |
| Worst npn13G2 Vce, bias, ring, dividers, buffer and detector over the trim search | at most 1.5 V | 1.39 V | 1.35 V | 1.48 V | quad, extracted ring |
| Worst sg13_lv terminal voltage, the same blocks | at most 1.3 V | 1.22 V | 1.17 V | 1.28 V | quad, extracted ring |
| Worst npn13G2 Vce with pd high | at most 1.5 V | 1.95 V (missed) | 2.00 V (missed) | 1.96 V (missed) | pd, extracted ring |
| Worst sg13_lv terminal voltage with pd high | at most 1.3 V | 1.20 V | 1.14 V | 1.26 V | pd, extracted ring |
| I-to-Q spacing error after trim, worse of rising and falling | at most 3 deg | 0.42 deg | 0.14 deg | 0.13 deg | quad, extracted ring |
| Duty after trim, worse of I and Q | 50 ± 2 % | 0.23 % off | 0.03 % off | 0.24 % off | quad, extracted ring |
| I-to-Q spacing error over 30 mismatch samples at slow | at most 3 deg | | 6.60 deg worst (missed in 21 of 30 samples) | | quad, extracted ring |
| Duty after trim over 30 mismatch samples at slow | 50 ± 2 % | | 1.34 % off worst | | quad, extracted ring |

The logic bench (`signoff sim signoff/volute.toml logic`, RTL and model in Icarus, no corner) runs 18 cases with 0 failures and one listed miss (the drift case, tests/cases/logic_misses.txt), raises cal_fail in the unreachable case, and leaves no output unknown after reset. Every figure above is from the CI run of commit 48912fe (`.ci/run` in a clean clone with an empty HOME, doc/notes/ci-time.md).

The routed logic (`signoff sim signoff/volute.toml flow --corner tt --out build/runs/flow_v7`, RTL with the missed-edge catcher) has no routing or antenna violation, and its worst setup and hold slack with a 5 % derate is +0.577 and +0.338 ns at slow and +1.446 and +0.110 ns at fast (doc/notes/flow.md).

The loop figures come from the two runs of benches/loop.py (doc/notes/loop-bench.md). Lock, lock time, static phase error and spur are from the settle run, in which the bias, PFD, pump, filter and monitor are transistors and the oscillator and dividers are a model fitted at the same corner, driving fb through a copy of the counter's output stage. The count, the correction sign, the power and the device limits are from the check run, the whole transistor deck from the preset, which holds the reference low until the first feedback edge that the PFD acts on and then runs ten reference cycles with the reference 0.2 ns late. balance_ps is the zero-charge offset of PFD and pump with vctrl held, printed beside the static phase error. The one whole transistor run to lock at tt (`make tt-full`, first loop's netlist) acquired in about 160 ns and stopped at 700 ns with 'timestep too small' (doc/notes/tt-full.md).

Every loop deck starts from the operating points of three of its parts with the bandgap core held at the state of its own supply ramp (doc/notes/corner-start.md). The loop's decks with the ring place a breakpoint every 6 ps over their first nanosecond, which keeps the time step near 1 ps while the ring starts and let the fast corner run. No simulator option was added for the corners, and the settle deck runs at reltol 3e-4 to save CPU time (doc/notes/loop-runtime.md).

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock at tt](doc/plots/lock_tt.png)

![Ring core and band bank layout](doc/plots/ring_layout.png)

The plots are written by doc/plots/make_plots.py from the last vco and loop runs at tt and from build/layout/vp_ring.gds (`make plots`). The tuning and lock plots are from the vco and loop benches at tt in the CI run of commit a76c473.

The drawn ring core and band bank (signoff/vp_ring.toml, CI run of commit a76c473) pass the kit's KLayout DRC with no error and match analog/vp_ring.sp in LVS (193 devices, 27 ports). The block measures 25111 um² (reported, not bound) and carries 1059 fF of extracted wiring capacitance summed over its nets, 20.0 to 21.3 fF on each collector (doc/notes/ring-layout.md).

## Using it

| Command | What it runs |
|---|---|
| `make start` | a cold start of the real-number model around the logic at tt from the committed parameter set (tests/cases/model_tt.params): each state of the start-up sequence with its time, then lock at 6.67 us and ready at 9.76 us after reset; under a second |
| `make tt` | the transistor loop at the typical corner, printing its figures; about 10 minutes of wall time on two cores (1010 s of CPU on the machine of the CI run of commit d75f793) |
| `make check` | what CI runs: the layout, the tests, `signoff run` on each configuration in signoff/, then signoff/pending; 19 min 22 s on 8 cores in the CI run of commit d75f793 (doc/notes/ci-time.md) |
| `make slow`, `make fast` | the loop at the other corners |
| `make vco`, `make ramp` | ring tuning at three corners, supply ramp at fast |
| `make model` | block measurements, fit, loop model and model cold start at three corners |
| `make logic` | the logic's self-checking cases around the model, and the reset test |
| `make synth` | generic synthesis of the logic in Yosys, with its cell count |
| `make pd` | the whole deck with pd high at three corners |
| `make tt-full` | one whole transistor run from the preset to lock, hours long |
| `make crossings` | the vco bench at slow and cold, and at fast, hot and low supply |
| `make layout` | build/layout/vp_ring.gds, the drawn ring core and band bank (doc/notes/ring-layout.md) |
| `make quad` | quadrature and duty after the trim search at three corners and over 30 mismatch samples at slow |
| `make jitter` | the random-jitter estimate at three corners |
| `make flow` | the logic through the stock OpenROAD flow, routed and timed at slow and fast, once (CI runs it at each corner of its rows) |
| `make power` | the supply current of each block at one operating point at tt (doc/datasheet.md) |
| `make plots` | doc/plots/*.png from the last runs |

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit (0.3.0) under $PDK_ROOT, Icarus Verilog 13, Yosys with read_slang, KLayout 0.30 for the layout, Python 3 with NumPy and pytest (matplotlib for the plots), and `signoff`, the project's sign-off command, installed on the machine. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending with its reason, and CI prints that list after the verdicts.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, and vp_top.sp |
| layout/ | the layout script of the ring core and band bank |
| rtl/ | the control logic, one module a file |
| model/ | the real-number model and its Icarus testbenches |
| benches/ | bench scripts and decks, bench-only stand-ins (benches/standins/), development configurations (benches/dev/) |
| volute/ | measurement library, loop model, netlist and bench helpers |
| tests/ | pytest tests, RTL unit testbenches (tests/rtl/), deliberate test bugs (tests/faults/), inputs and model parameter sets in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block interfaces, design review, notes and plots |
