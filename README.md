# volute-pll

volute-pll is a clock-multiplier IP in IHP SG13G2 for the transmit side of a serial line card. It multiplies a clean 100 MHz reference by N = 24, 28 or 32 and drives quadrature CML clocks at 2.4, 2.8 or 3.2 GHz into 100 fF per side. The loop is an integer-N charge-pump PLL with a four-stage npn13G2 CML ring, a 5-bit band bank and tracking bias, so that Kvco/f, the CML swing and the product of pump current and filter resistance are set by ratios.

```
 ref ─► PFD ─UP/DN─► CP ─► filter ─vctrl─┬─► V-to-I ─► ring core + band bank ─► tap EFs ─┬─► output buffer ─► I, Q
         ▲                                └─► vctrl monitor                              │       └─► duty detector
         └── TSPC ÷6/7/8 ◄── CML-to-CMOS ◄── CML ÷2 ÷2 ◄─────────────────────────────────┘
 bias: bandgap, Vbg/R currents for every block
```

Every analog block is a hand-written ngspice subcircuit on the kit's devices in analog/, one block a file. analog/vp_top.sp joins them as volute_pll with estimated wire capacitance on each routed net. The control logic, the real-number model, the jitter budget and the layout are not built yet (signoff/pending).

## Results

Schematic figures, N = 32 (3.2 GHz), from `signoff sim signoff/volute.toml BENCH --corner CORNER` (the corners of signoff/volute.limits.toml). No block has been drawn, so no figure is from an extracted layout.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 31 at vctrl = 0.30 V | at most 2.3 GHz | 1.60 GHz | 1.34 GHz | 1.88 GHz | vco |
| Highest frequency, band 0 at vctrl = 0.85 V | at least 3.3 GHz | 4.84 GHz | 4.01 GHz | 5.71 GHz | vco |
| Smallest overlap of adjacent bands | at least 0 | 214 MHz | 172 MHz | 264 MHz | vco |
| Kvco/f at mid-window, bands 0, 16, 31 | 0.25/V within 15% | 0.244, 0.256, 0.257 | 0.235, 0.248, 0.250 | 0.252, 0.265, 0.267 | vco |
| Worst npn13G2 Vce, ring and V-to-I | at most 1.5 V | 1.33 V | 1.21 V | 1.42 V | vco |
| Worst sg13_lv terminal voltage, ring and V-to-I | at most 1.3 V | 1.20 V | 1.14 V | 1.26 V | vco |
| Worst sg13_lv terminal voltage, supply ramp from 0 V | at most 1.3 V | | | 1.26 V | ramp |
| Band and vctrl for 3.2 GHz | | band 7, 0.480 V | band 3, 0.551 V | | loop, preset |
| N with the next faster band at vctrl = vdd | 32 | 31.99 (band 6, 4.03 GHz) | 32.01 (band 2, 3.83 GHz) | | loop, preset |
| Locked | 1 | 1 | not measured | not measured | loop, settle and check |
| Lock time from a 0.2 ns reference step | | 470 ns | | | loop, settle |
| Static phase error | at most 25 ps | 30.8 ps (missed) | | | loop, settle |
| Reference spur | at most −35 dBc | −71.7 dBc | | | loop, settle |
| 32 output cycles in every feedback period, correction of the right sign | | both | | | loop, check |
| Power, both supplies | at most 90 mW | 68.7 mW | | | loop, check |
| Worst npn13G2 Vce, whole deck | at most 1.5 V | 1.39 V (output buffer) | | | loop, slice |
| Worst sg13_lv terminal voltage, whole deck | at most 1.3 V | 1.40 V (missed, TSPC counter) | | | loop, slice |

At slow the whole transistor deck's operating point does not converge, and at fast the preset stops with "timestep too small" in vp_bias, so the loop is measured at tt only. Both cases, the missed static phase error and the counter's overshoot stand in signoff/pending with their reasons (doc/notes/loop-bench.md, doc/notes/div-chain.md). The vco figures come from benches/vco.py with the bias as a bench stand-in that tracks rppd, and the loop's preset measures the ring again with vp_bias in place. The pump mismatch and the divider figures are in the block notes in doc/notes/.

The loop figures come from the two runs of benches/loop.py (doc/notes/loop-bench.md). Lock, lock time, static phase error and spur are from the settle run, in which the PFD, pump, filter, monitor and bias are transistors and the oscillator and dividers are a model fitted to the preset's points at the same corner. The count, the correction sign and the power are from the check run, ten reference cycles of the whole transistor deck. A whole transistor run to lock (`make tt-full`) takes hours a corner (doc/notes/loop-runtime.md).

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock at tt](doc/plots/lock_tt.png)

The plots are written by doc/plots/make_plots.py from the last vco and loop runs at tt (`make plots`).

## Using it

| Command | What it runs |
|---|---|
| `make tt` | the transistor loop at the typical corner, printing its figures |
| `make check` | what CI runs: the tests, `signoff run` on each configuration in signoff/, then signoff/pending |
| `make slow`, `make fast` | the loop at the other corners |
| `make vco`, `make ramp` | ring tuning at three corners, supply ramp at fast |
| `make tt-full` | one whole transistor run from the preset to lock, hours long |
| `make crossings` | the vco bench at slow and cold, and at fast, hot and low supply |
| `make plots` | doc/plots/*.png from the last runs |

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy and pytest (matplotlib for the plots), and `signoff`, the project's sign-off command, installed on the machine. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in signoff/pending with its reason, and CI prints that list after the verdicts.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, and vp_top.sp |
| benches/ | bench scripts and decks, bench-only stand-ins (benches/standins/), development configurations (benches/dev/) |
| volute/ | measurement library, loop model, netlist and bench helpers |
| tests/ | pytest tests, inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block interfaces, design review, notes and plots |
