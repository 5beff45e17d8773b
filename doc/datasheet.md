# volute-pll datasheet

volute-pll is an integer-N clock multiplier in IHP SG13G2 for the transmit side of a serial line card. It multiplies a clean 100 MHz reference by N = 24, 28 or 32 and drives quadrature CML clocks at 2.4, 2.8 or 3.2 GHz into 100 fF per side. In a half-rate serializer I clocks the final 2:1 mux and Q retimes it. The loop is set wide (about 4.3 MHz of jitter-transfer bandwidth) so that it suppresses the ring's own noise, because the reference has already been cleaned upstream.

The IP consists of two parts that the chip team places together:
- volute_pll (analog/vp_top.sp), the analog loop as hand-written ngspice subcircuits on the kit's devices;
- vp_logic (rtl/vp_logic.sv), the synthesisable control logic that starts the loop, finds the band, trims the duty cycle, watches lock and the reference, and holds the registers.

The bias tracks a bandgap voltage over rppd resistors, so Kvco/f, the CML swing and the product of pump current and filter resistance are set by ratios. Kvco/N = (Kvco/f)·f_ref is then the same at every divide ratio and band, and the bandwidth stays near 4.3 MHz over N, bands and corners.

```
                 ┌──────────────────────────── volute_pll ─────────────────────────────────────────────┐
 ref ──┬────────►│ PFD ─UP/DN─► CP ─► filter ─vctrl─┬─► V-to-I + DAC ─► ring + band bank ─► tap EFs ─┬─► output buffer ─►│── ip, in, qp, qn
       │         │  ▲                                └─► vctrl monitor                                 │      └─► duty det.  │
       │         │  └── TSPC ÷6/7/8 ◄── CML-to-CMOS ◄── CML ÷2 ÷2 ◄──────────────────────────────────┘                     │
       │         │ bias: bandgap, Vbg/R currents for every block                                                          │
       │         └───────▲──────────────────────────────────────────────────────────────────────────────│────────────────┘
       │                 │ pd hold freeze band ctr icp div trimi trimq qen byp          fb wide low high dutyi dutyq
       │         ┌───────┴──────────────────────────── vp_logic ───────────────────────▼────────────────┐
       └────────►│ clk   sequencer, band search, lock detector, reference monitor, duty trim, centring, │── ready, lock
 rst_n ─────────►│       registers                                                                      │◄─► register port
                 └──────────────────────────────────────────────────────────────────────────────────────┘
```

## Pins and supplies

### Supplies

| Net | Nominal | Range | Feeds | Current at tt (operating point) |
|---|---|---|---|---|
| vcc | 2.5 V | 2.375 to 2.625 V | bandgap, V-to-I, ring, dividers, CML-to-CMOS, output buffer, duty detector | 26.2 mA |
| vdd | 1.2 V | 1.14 to 1.26 V | PFD, pump, monitor, CML-to-CMOS, counter, the buffer's reference path, the detector's comparators, vp_logic | 1.04 mA, logic excluded |
| vss | 0 V | | ground and substrate of every device | |

The two supplies move independently over their ranges, from −40 to 125 °C. The supply ramp bench (both supplies together from 0 V, band code at reset) keeps every sg13_lv device within 1.3 V at fast, and no bench has ramped them one after the other with the whole deck. The bandgap settles within 1 % 8.6 us (tt) to 9.1 us (slow) after the start of a 10 us ramp of both supplies, and 16 to 19 us after the first supply when they ramp one after the other (bias_startup bench of benches/dev/bias.toml, vp_bias alone, schematic).

### Pins of the IP

These are the pins that the chip connects. Levels are 1.2 V CMOS unless the table says otherwise.

| Pin | Part | Direction | Level and load | Use |
|---|---|---|---|---|
| ref | volute_pll, and vp_logic as clk | in | 1.2 V CMOS, 100 MHz | reference clock (see below) |
| rst_n | vp_logic | in | | asynchronous power-on reset, active low, released synchronously |
| reg_write, reg_addr[2:0], reg_wdata[7:0] | vp_logic | in | | register write, taken on the rising edge of clk |
| reg_rdata[7:0] | vp_logic | out | | read data of reg_addr, combinational |
| ready, lock | vp_logic | out | | status (see Start-up) |
| ip, in | volute_pll | out | CML, 250 mV single-ended swing, common mode vcc − 125 mV, 100 fF per side | I output |
| qp, qn | volute_pll | out | as ip, in | Q output, 90 degrees after I |

The reference must be a 1.2 V rail-to-rail clock of 50 % duty. Every bench drives it from a 100 ps ramp (80 ps from 10 to 90 %) through 50 Ohm, and the pin carries a 10 fF wire estimate up to the PFD's receiver. The PFD's ref and fb receivers are identical and equally loaded, and the static phase error follows the edge and load at each of them (the zero-charge offset moved by 9 to 20 ps over the three fb drivers of the balance bench, doc/notes/pfd-inputs.md). The ref route inside the IP must therefore keep its 10 fF, and the logic's clk should be tapped from the chip's reference net ahead of the IP's ref pin. No bench has varied the reference edge, so the static phase error and spur figures below hold for that edge.

### Connections inside the IP

These nets join vp_logic and volute_pll and are not brought out. Bus bit k of the logic drives port k of the analog block (band[0] to band0 and so on).

| vp_logic | volute_pll | Direction | Meaning |
|---|---|---|---|
| pd | pd | logic to analog | power-down of the bias and so of every block |
| hold | hold | logic to analog | PFD in reset, vctrl tied to vmid (band search) |
| freeze | freeze | logic to analog | PFD in reset, vctrl left on the filter (lost reference) |
| band[4:0] | band0 to band4 | logic to analog | band of the 5-bit bank, 0 fastest |
| ctr[5:0] | ctr0 to ctr5 | logic to analog | centring DAC code |
| icp[3:0] | icp0 to icp3 | logic to analog | pump current, 40 uA + 6 uA a code |
| div[1:0] | div0, div1 | logic to analog | counter ratio 6, 7, 8 for 0, 1, 2 |
| trimi[5:0], trimq[5:0] | trimi0 to trimi5, trimq0 to trimq5 | logic to analog | duty trim codes |
| qen, byp | qen, byp | logic to analog | Q enable, reference bypass |
| fb | fb | analog to logic | feedback clock, f_out/N |
| wide | wide | analog to logic | UP or DN longer than about 1 ns |
| vlow, vhigh | low, high | analog to logic | vctrl below 0.45 V, above 0.70 V |
| dutyi, dutyq | dutyi, dutyq | analog to logic | duty of I, Q above 50 % |

The band lines are bled to vss through rppd inside the ring, so each band bit that is high draws about 41 uA from the logic's output (0.10 mW at band 10).

The logic runs on clk, with the feedback counters and the reference monitor on fb and the lock detector's catcher on wide. The flow must treat clk, fb and wide as asynchronous clock groups, give the count value a max-delay or false-path constraint, and close the fb domain at 250 MHz (band 0 at the fast corner reaches 5.91 GHz on the extracted ring, 246 MHz after N = 24).

| Parameter of vp_logic | Value | Meaning |
|---|---|---|
| REACH | 7 | count error over 128 cycles that the vctrl window absorbs at an end band |
| WALK | 2 | bands the search may count beyond the neighbour band |
| LOCK_TIMEOUT | 2000 | reference cycles of lock wait before cal_fail |
| CENTRE_WAIT | 16000 | reference cycles between centring steps (160 us) |

## Modes

### Divide ratio

| CTRL.div | N | Output | Counter ratio | Counter clock |
|---|---|---|---|---|
| 0 | 24 | 2.4 GHz | 6 | 600 MHz |
| 1 | 28 | 2.8 GHz | 7 | 700 MHz |
| 2 (reset) | 32 | 3.2 GHz | 8 | 800 MHz |

div = 3 is not a defined setting and no bench has run it. A CTRL write that changes div restarts the sequencer from BIAS, which searches the band again and relocks.

### Quadrature on and off

qen high (the reset value) drives Q. With qen low the Q driver's tail is off and qp, qn stay static (5.5 mV peak to peak of I leaking through at tt, obuf_tran bench of benches/dev/obuf.toml, schematic). The sequencer forces Q on during every trim and before READY while a trim is due, because the duty detector needs both outputs. A write that sets qen requests a new trim.

### Reference bypass

byp high selects the reference on both I and Q through identical selectors, so both outputs carry 100 MHz in phase at CML levels (253 mV swing at tt, obuf_byp bench, schematic). byp acts at once in every sequencer state, FAIL included, and the trim is skipped while it is set. The loop keeps running behind the selectors. Clearing byp requests a new trim.

### Power-down

Setting CTRL.pd enters OFF, where pd turns off the bias and with it every tail and sink. The feedback domain of the logic is held in reset while pd is set. Clearing pd restarts the sequencer from BIAS. The bias alone draws 3 to 7.3 uA from vcc with pd high (bias_pd bench, schematic). The whole deck's current with pd high has not been measured, and power-down still breaks a device limit (see What stays open).

After pd falls the bias needs 1.30 to 1.55 us to settle within 1 % (bias_pd bench, schematic), and the sequencer waits 3.0 us in BIAS (WAKE_CYCLES, 300 reference cycles) and 0.1 us in RING before the band search counts. The real-number model does not carry the bias, and no run has checked the band that the search chooses after a power-down exit.

### Manual band and trim

CTRL.manual skips the band search and the trim. The BAND value written is applied in the BAND state under hold, and each BAND write re-enters that state. TRIMI and TRIMQ are applied at once. ICP is applied at once in every mode, and the sequencer never chooses a pump code of its own. Setting or clearing manual restarts the sequencer.

## Register map

The register port runs on clk. reg_rdata follows reg_addr combinationally, and a write is taken on the clk edge where reg_write is high. Writes in the two cycles after rst_n rises are ignored, because the register block leaves reset two edges later.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [1:0] div, [2] pd, [3] qen, [4] byp, [5] manual | div 2, pd 0, qen 1, byp 0, manual 0 |
| 1 | ICP | rw | [3:0] pump code, 40 uA + 6 uA a code | 4 |
| 2 | BAND | rw | [4:0] band in use on read, manual band on write | 16 |
| 3 | TRIMI | rw | [5:0] I trim in use on read, manual code on write, a higher code raises the duty | 32 |
| 4 | TRIMQ | rw | [5:0] Q trim, as TRIMI | 32 |
| 5 | CTR | r | [5:0] centring code in use | 32 |
| 6 | STATUS | r, bits 6 and 7 write-one-to-clear | [0] ready, [1] lock, [2] loss of lock, [3] cal_fail, [4] trim_fail, [5] ref_lost, [6] relock, [7] gap | 0 |
| 7 | reserved | r | reads 0 | 0 |

| Status bit | Set | Cleared |
|---|---|---|
| ready | on entering READY | on leaving READY, and at once by ref_lost |
| lock | by a good 64-cycle window (count exactly 64, no wide pulse) | after two bad windows in a row, when the loop opens, and at once by ref_lost |
| loss of lock | when lock is lost in LOCK, TRIM or READY | when lock returns, or at a restart |
| cal_fail | on entering FAIL (band out of reach, dead ring or lock timeout) | when a restart or a band search begins |
| trim_fail | when a trim ends with a code at 0 or 63 | when a trim ends inside the range, or at a restart |
| ref_lost | after 8 feedback edges with no reference edge | once the reference is back and the reference domain has seen the flag |
| relock | when lock is lost in LOCK, TRIM or READY | by writing 1 to bit 6 (a new loss in the same cycle wins) |
| gap | when a PFD pulse past the wide threshold while locked froze the pump (a missed reference or feedback edge, or a frequency jump that also drops lock) | by writing 1 to bit 7 (a new event in the same cycle wins) |

A CTRL write that leaves div and manual unchanged does not restart the sequencer. The full description of the logic, its clock domains and its testbenches is in doc/registers.md.

## Start-up

rst_n must stay low until both supplies are in range and the bandgap has settled (about 9 us after a 10 us ramp of both supplies, see Supplies). The sequencer then leaves reset in BIAS with hold asserted and the band at 16, and runs the states below. hold and pd come straight from flip-flops, so they never glitch.

| State | hold | Leaves when | Reference cycles | Time |
|---|---|---|---|---|
| reset release | 1 | the reset synchroniser releases | 2 | 0.02 us |
| BIAS | 1 | its wait ends | 90, or 300 after power-down | 0.90 us, or 3.0 us after power-down |
| RING | 1 | its wait ends | 10 | 0.10 us |
| BAND | 1 | the band search is done | 424 to 431, about 135 more for each band walked (696 at most) | 4.24 to 6.96 us |
| CLOSE | 0 | its wait ends | 2 | 0.02 us |
| LOCK | 0 | four good 64-cycle windows in a row (lock rises after the first), a second loss of lock before ready (FAIL), or LOCK_TIMEOUT (FAIL) | loop settling and four windows, at most 2000 | |
| TRIM | 0 | the trim is done, or byp is set | 98 | 0.98 us |
| READY | 0 | loss of lock, or a trim request | | |

The band search runs under hold with vctrl at vmid. A five-step binary search from band 16 counts feedback edges over 16, 16, 32, 64 and 128 reference cycles, the neighbour band is counted over 128 cycles, and up to WALK = 2 further bands are counted when both lie on one side of the target. The trim searches the I and Q codes together from 32, MSB first, with 16 cycles a step. Manual mode takes 2 cycles in BAND and skips TRIM.

Cold start to lock comes from the real-number model (model/tb_cold.sv, the real logic around the loop model) with the parameters that the model bench fitted at each corner, from reset release to the lock status bit. Ready needs four good windows in a row and then the trim, so it follows lock by about 3 us (`make start` at tt, N = 32, committed parameter set: lock at 6.67 us, ready at 9.76 us).

| Corner | N = 24 | N = 28 | N = 32 | Limit (stretch) |
|---|---|---|---|---|
| tt | 6.75 us | 6.74 us | 6.67 us | 10 us |
| slow | 6.74 us | 6.72 us | 6.69 us | 10 us |
| fast | 8.07 us | 6.75 us | 6.68 us | 10 us |

Model figures, model bench in the CI run of commit 4b328d6, parameters fitted to the extracted ring with the other blocks as schematics. The 1.32 us more at fast and N = 24 is the time of one walk step of the band search (about 135 cycles). The model does not carry the bandgap's settling, so these figures assume that it has settled before rst_n rises.

Normal operation after READY:
- The centring steps ctr by one code when vctrl leaves 0.45 to 0.70 V, and then waits 160 us, so vctrl follows the die temperature while the band stays. One code moves the frequency by 0.32 to 0.34 % (model bench on the extracted ring, the committed parameter sets tests/cases/model_tt.params, model_slow.params and model_fast.params) and by 0.50 % at the carry into code 32 (ring_dac bench at tt, schematic, doc/notes/vi-dac-filter.md).
- Loss of lock in LOCK, TRIM or READY sets relock and loss of lock and reruns the band search under hold, so ready stays low for about 7 to 10 us while the outputs run off frequency. A second loss before ready comes again ends in FAIL with cal_fail, so a target just beyond the ring's reach, whose loop slips every few microseconds, cannot cycle through band search for ever.
- A missed reference edge while locked freezes the pump about 1 ns into the PFD's long pulse, and STATUS[7] records the event. A lost reference stops clk. ref_lost is set from the feedback clock after 8 edges, ready and lock drop and freeze is asserted through gates that do not need clk. When the reference returns, the loop recloses in its band after REFLOST (4 cycles) without a band search.

## Jitter transfer

The jitter transfer H = G/(1 + G) is computed by the linear loop model volute/loop.py from the committed fitted parameter sets tests/cases/model_tt.params, model_slow.params and model_fast.params. Each set was written by `signoff sim signoff/volute.toml model --corner C` at commit 631b57e, on the schematic ring before the ring was drawn. Each operating point takes the mean up and down current of pump code 4 (the ICP reset value), the fitted filter, Kvco of its band at the output frequency, and a sampling delay of half a reference period plus the fitted PFD and divider delays. Every band that reaches N × 100 MHz with vctrl inside 0.30 to 0.85 V is an operating point. doc/plots/jitter_transfer.py prints the table and draws the plot (`python3 doc/plots/jitter_transfer.py`).

| Corner | N | Bands | −3 dB bandwidth | Peaking, worst | Phase margin, least |
|---|---|---|---|---|---|
| tt | 24 | 15 to 19 | 4.19 to 4.25 MHz | 1.37 dB | 63.6 deg |
| tt | 28 | 10 to 13 | 4.27 to 4.41 MHz | 1.35 dB | 63.5 deg |
| tt | 32 | 6 to 9 | 4.07 to 4.20 MHz | 1.39 dB | 63.7 deg |
| slow | 24 | 10 to 13 | 4.22 to 4.29 MHz | 1.18 dB | 63.6 deg |
| slow | 28 | 6 to 8 | 4.29 to 4.47 MHz | 1.17 dB | 63.4 deg |
| slow | 32 | 2 to 5 | 3.84 to 4.12 MHz | 1.24 dB | 63.8 deg |
| fast | 24 | 20 to 25 | 4.44 to 4.48 MHz | 1.55 dB | 62.8 deg |
| fast | 28 | 15 to 19 | 4.45 to 4.54 MHz | 1.55 dB | 62.8 deg |
| fast | 32 | 10 to 15 | 4.54 to 4.68 MHz | 1.53 dB | 62.8 deg |

![Jitter transfer, model](plots/jitter_transfer.png)

The plot shows N = 32 in the band that the search leaves at each corner. The rows bandwidth_low, bandwidth_high and phase_margin are judged on the model bench's own fit of the extracted ring at each corner in CI (Results), which gives 4.26 to 4.74 MHz and at least 62.7 degrees. The peaking of 1.2 to 1.6 dB comes from the filter zero (R C1, about 0.57 MHz), which sits well below the bandwidth.

## Power

The power row is read from the loop bench's check run, the whole transistor deck locked at 3.2 GHz with I and Q into 100 fF per side, averaged over the second half of its ten reference cycles.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Power, both supplies | 66.95 mW (limit 90 mW) | 57.7 mW (not bound) | 77.1 mW (not bound) | loop bench, check run, extracted ring, CI run of commit 4b328d6 |

For the split by block, benches/power.py takes one operating point of the whole transistor deck at tt (extracted ring, other blocks as schematics) in which every block's vcc and vdd pins are fed from the supplies through zero-volt sources of their own. It runs from benches/power.toml, a configuration outside signoff/ that includes signoff/volute.limits.toml and holds the library and ring layout entries of signoff/volute.toml with a bench named power (`signoff sim benches/power.toml power --corner tt`). Every node starts from the operating points of the loop bench's parts (.nodeset) and the bias core from its own supply ramp, and is then released, so the point is the circuit's own. The bench fails when the blocks' currents do not add up to each supply's, or when vbn shows the bias core at its zero-current solution. The controls are those of lock at 3.2 GHz (N = 32, band 10, pump code 4, ctr and trim 32, qen 1), except that hold is high, so the PFD rests in reset and vctrl sits at vmid (0.575 V against 0.68 V in lock).

| Block | vcc, mA | vdd, mA | Power, mW |
|---|---|---|---|
| vp_bias | 0.851 | 0.000 | 2.13 |
| vp_pfd | | 0.000 | 0.00 |
| vp_cp | | 0.123 | 0.15 |
| vp_vmon | | 0.020 | 0.02 |
| vp_vi | 0.528 | 0.000 | 1.32 |
| vp_ring (core, band bank, EF taps) | 11.121 | | 27.80 |
| vp_div4, feedback divider | 2.954 | | 7.38 |
| vp_div4, dummy load | 2.953 | | 7.38 |
| vp_c2c | 0.313 | 0.300 | 1.14 |
| vp_tspc | | 0.005 | 0.01 |
| vp_obuf | 7.357 | 0.537 | 19.04 |
| vp_duty | 0.120 | 0.054 | 0.37 |
| Total | 26.198 | 1.039 | 66.74 |

Extracted ring with the other blocks as schematics, operating point at tt, from `signoff sim benches/power.toml power --corner tt --out build/power/tt` on the circuits of commit 4b328d6 (about 2 minutes of CPU with the area estimate). The filter (vp_lpf) has no supply.

Every CML block (bias, V-to-I, ring, dividers, buffer, detector) draws static tail currents, so the operating point gives its running power. The PFD and the counter draw almost nothing at rest, and the switching power of the CMOS circuits is in the loop bench's total but not in this split. The check run at tt (CI run of commit 4b328d6) drew 66.95 mW, 0.21 mW above the operating point's 66.74 mW. Read from its recorded supply currents over the same window, 0.16 mW of the difference is on vdd (1.41 mW running against 1.25 mW at rest), which is the switching power of the PFD, the counter and the converter's output stage, and 0.05 mW is on vcc (65.55 mW against 65.50 mW), where the CML currents move a little between vctrl at vmid and at the lock point. The band lines' bleeds draw another 0.10 mW from the logic's outputs, and vp_logic's own power is not in any figure, because the logic has no flow yet.

## Area

| Block | Device outlines, um² | Estimate, um² | Kind |
|---|---|---|---|
| vp_ring, core and band bank | 7649 | 25111 (123.2 um by 203.8 um) | drawn, DRC clean and LVS matched |
| vp_bias | 13076 | 33911 | estimate |
| vp_pfd | 610 | 2158 | estimate |
| vp_cp | 1243 | 3954 | estimate |
| vp_lpf | 20032 | 20223 | estimate |
| vp_vmon | 196 | 864 | estimate |
| vp_vi | 17149 | 49228 | estimate |
| vp_div4, two instances | 2 × 1659 | 2 × 7331 | estimate |
| vp_c2c | 454 | 1318 | estimate |
| vp_tspc | 327 | 731 | estimate |
| vp_obuf | 4593 | 19526 | estimate |
| vp_duty | 6343 | 22981 | estimate |
| volute_pll | 92452 (ring drawn) | 194666 | |

The drawn ring is the figure of signoff/vp_ring.toml (vp_ring.area_um2). For the other blocks the power bench sums the outlines of the kit's PCells (SG13_dev in KLayout) at every device size of each block's schematic. MIM capacitors are taken at their outline, because capacitor arrays are placed side by side. Every other device counts at its outline times 4.42, the ratio that the drawn ring shows between its area less its capacitors and its other devices. A block drawn as tightly as its devices allow lies near the first column, and one drawn with the ring's care for symmetry near the second, so the IP without the logic should take 0.09 to 0.19 mm². The estimate leaves out the routing between blocks and their guard rings. vp_logic synthesises to 1598 generic cells, 284 of them flip-flops (Yosys), and has no routed area yet. Area is reported, not bound.

## Results

Every row of signoff/volute.toml and signoff/vp_ring.toml with its figure at each corner, from the CI run of commit 48912fe (`.ci/run` in a clean clone, doc/notes/ci-time.md). Kind says where a figure comes from:
- extracted ring: the ring core and band bank from their extracted layout (capacitance only), every other block from its schematic with wire estimates;
- model: the real-number or linear loop model with parameters fitted by the same bench at that corner on such a deck;
- schematic: no drawn block in the deck.

| Row | Limit | tt | slow | fast | Bench and run | Kind |
|---|---|---|---|---|---|---|
| range_low | at most 2.3 GHz | 1.68 GHz | 1.43 GHz | 1.97 GHz | vco, band 31 at vctrl 0.30 V | extracted ring |
| range_high | at least 3.3 GHz | 5.08 GHz | 4.31 GHz | 5.91 GHz | vco, band 0 at vctrl 0.85 V | extracted ring |
| band_overlap | at least 0 | 225 MHz | 189 MHz | 274 MHz | vco | extracted ring |
| bandwidth_low | at least 3 MHz | 4.28 MHz | 4.26 MHz | 4.45 MHz | model, pump code 4 | model |
| bandwidth_high | at most 6 MHz | 4.57 MHz | 4.53 MHz | 4.74 MHz | model, pump code 4 | model |
| phase_margin | at least 55 deg | 63.3 deg | 63.1 deg | 62.7 deg | model, sampling delay included | model |
| jitter | at most 3 ps rms | 8.45 ps (missed) | 8.67 ps (missed) | 10.01 ps (missed) | jitter bench, CI run of commit a2e081d (doc/notes/jitter.md) | estimate: .noise and the extracted ring's impulse sensitivity, loop model |
| jitter_stretch | at most 2.5 ps rms (stretch) | 8.45 ps | 8.67 ps | 10.01 ps | jitter | estimate |
| lock_typical | 1 at tt | 1 | | | loop, settle and check runs | extracted ring and model oscillator |
| lock | 1 | 1 | 1 | 1 | loop, settle and check runs | extracted ring and model oscillator |
| ref_spur | at most −35 dBc | −54.2 dBc | −50.9 dBc | −44.6 dBc | loop, worse of the check run's output edges and the settle run's ripple (−66.1, −64.6, −67.0 dBc), CI run of commit a2e081d | extracted ring |
| static_phase_error | at most 25 ps | 12.9 ps | 1.7 ps | 10.9 ps | loop, settle run | model oscillator fitted to the extracted ring |
| model_agreement | at most 20 % | 1.5 % | 1.7 % | 2.0 % | loop, settle run and model/tb_step.sv | model oscillator and model |
| power | at most 90 mW at tt | 66.95 mW | 57.7 mW (not bound) | 77.1 mW (not bound) | loop, check run | extracted ring |
| quadrature | at most 3 deg | 0.42 deg | 0.14 deg | 0.13 deg | quad, after the trim search | extracted ring |
| quadrature_mismatch | at most 3 deg, 30 samples at slow | | 6.60 deg (sample 7), missed in 21 of 30, median 3.69 deg | | quad | extracted ring |
| duty | 50 ± 2 % | 0.23 % off | 0.03 % off | 0.24 % off | quad | extracted ring |
| duty_mismatch | 50 ± 2 %, 30 samples at slow | | 1.34 % off (sample 18), median 0.60 % | | quad | extracted ring |
| cold_start | at most 10 us (stretch) | 6.75 us | 6.74 us | 8.07 us | model, worst N | model |
| logic_failures | 0 | 0 | | | logic, RTL and model in Icarus, one listed miss (drift_125c) | model and RTL |
| logic_cases | at least 8 | 18 | | | logic | model and RTL |
| calibration_failure | at least 1 | 1 | | | logic, unreachable case | model and RTL |
| reset_unknowns | 0 | 0 | | | logic, reset test | RTL |
| flow_drc, flow_antenna | 0 | 0, 0 | | | flow (run build/runs/flow_v7, RTL with the missed-edge catcher) | routed logic |
| setup_slow, hold_slow | at least 0 ns | | +0.577, +0.338 ns | | flow, slow Liberty with a 5 % derate | routed logic |
| setup_fast, hold_fast | at least 0 ns | | | +1.446, +0.110 ns | flow, fast Liberty with a 5 % derate | routed logic |
| loop_vce_max | at most 1.5 V | 1.39 V | 1.35 V | 1.43 V | loop, check run | extracted ring |
| loop_lv_max | at most 1.3 V | 1.306 V (missed) | 1.237 V | 1.369 V (missed) | loop, check run | extracted ring |
| vco_vce_max | at most 1.5 V | 1.33 V | 1.21 V | 1.42 V | vco | extracted ring |
| vco_lv_max | at most 1.3 V | 1.20 V | 1.14 V | 1.26 V | vco | extracted ring |
| quad_vce_max | at most 1.5 V | 1.39 V | 1.35 V | 1.48 V | quad | extracted ring |
| quad_lv_max | at most 1.3 V | 1.22 V | 1.17 V | 1.28 V | quad | extracted ring |
| ramp_lv_max | at most 1.3 V, fast | | | 1.26 V | ramp | extracted ring |
| rail_count | at most 0.1 | 0.0065 | 0.0040 | 0.0133 | loop, rail run | extracted ring |
| pd_vce_max | at most 1.5 V | 1.95 V (missed) | 2.00 V (missed) | 1.96 V (missed) | pd | extracted ring |
| pd_lv_max | at most 1.3 V | 1.20 V | 1.14 V | 1.26 V | pd | extracted ring |
| ring_fmax (vp_ring) | at least 3.3 GHz | 5.09 GHz | 4.31 GHz | 5.91 GHz | ring (signoff/vp_ring.toml), band 0 at vctrl 0.85 V | extracted ring |

The logic bench has no analog corner, and signoff runs it once at each corner with the same result. The settle run of the loop bench holds the bias, PFD, pump, filter and monitor as transistors and the oscillator and dividers as a model fitted at the same corner, and the check run is the whole transistor deck for ten reference cycles. In signoff's own table every row with the extracted ring reads "on the schematic", because the blocks around the ring have no layout.

The drawn ring core and band bank (signoff/vp_ring.toml) pass the kit's KLayout DRC with no violation and match analog/vp_ring.sp in LVS (193 devices and 27 ports), with 1059 fF of extracted wiring over their nets. The four planted faults of that run were caught: the lock detector ignoring wide by logic_failures (2 against 0), the filter resistor drawn short by phase_margin (24.3 to 29.6 degrees), the crossover drawn straight by LVS, and the output buffer's Q input wired to the ring's stage 1 (tests/faults/obuf_q_tap.patch) by quadrature, with 45.4 to 45.9 degrees of I-to-Q error at the three corners where the row allows 3. signoff ended with SIGNOFF OPEN for volute, every failed row standing in signoff/pending, and SIGNOFF PASS for vp_ring.

Other figures of the same run, not bound by a row:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| Kvco/f at mid-window, bands 0, 16, 31 | 0.244, 0.258, 0.257 /V | 0.240, 0.258, 0.257 /V | 0.247, 0.265, 0.265 /V | vco, extracted ring |
| Band and vctrl at 3.2 GHz | 10, 0.681 V | 6, 0.642 V | 15, 0.614 V | loop, preset run, extracted ring |
| Lock time | 570 ns | 660 ns | 570 ns | loop, settle run |
| Held-vctrl balance of PFD and pump (fb later is positive) | +15.1 ps | −4.3 ps | +16.6 ps | loop, balance run, schematic |

## What stays open

Every line of signoff/pending, in plain words. The lines named volute:spec:ROW are rows of the specification that fail or have no figure, and the others are the project's own open items. The table joins lines that share one reason.

| Entry | What is open |
|---|---|
| loop_lv_max | The PFD's ref and fb receivers overshoot vdd by 0.06 to 0.11 V on a sharp input edge, through the gate-drain capacitance of their 6 um first-stage NMOS. An sg13_lv device then sees 1.306 V at tt and 1.369 V at fast against 1.3 V (1.237 V at slow). Every load or cascode tried on those nodes moved the PFD's balance over fb drivers, and three attempts are recorded in doc/notes/pfd-inputs.md. |
| pd_vce_max | With pd high every CML tail is off with its base held low while its collector rises towards vcc, so an npn13G2 sees 1.95 to 2.00 V from collector to emitter at every corner against the 1.5 V that the project holds to. The PDK rates only the open-base breakdown (1.6 V target), so the tails need a power-down path for their collectors, which is not built. |
| jitter | The random-jitter estimate (benches/jitter.py, CI run of commit a2e081d) is 8.45, 8.67 and 10.01 ps rms at tt, slow and fast against 3 ps. The ring, the V-to-I and the bias each come near or above the limit alone. Three design attempts are recorded in doc/notes/jitter.md: a filter on the bias block's mirror gate (6.7 to 7.7 ps) and the V-to-I at 14 times its current were measured and taken back out, and a wider loop lowers the estimate by 8 to 18 % within the bandwidth rows. The ring, pump and filter alone leave 3.65 to 5.12 ps. |
| quadrature_mismatch | Over the 30 mismatch samples at slow the I-to-Q spacing error misses 3 degrees in 21 samples, worst 6.60 degrees, median 3.69 degrees. The duty trim leaves an I-to-Q skew with a standard deviation of 2.84 degrees, from the mismatch of ring stages 0 and 2 and of the two buffer paths (Nx=1 npn13G2), against 1.5 degrees at three standard deviations in the plan. An I-to-Q detector and a skew trim are not built. |
| crossings | Every block's shortest bench has run at the four crossings (doc/notes/crossings.md). Nine of the twelve blocks work at all four. At slow and −40 °C the counter counts ÷6 and ÷7 one clock long above 4.2 GHz (the loop needs up to 4.13 GHz) and a PFD reset-stack device reaches 1.365 V. With ff transistors and wcs passives the PFD receiver reaches 1.385 V, as at fast. With the passives against the transistors Kvco/f moves 16 to 18 % from 0.25/V, while bandwidth and phase margin hold. |
| supply_split | At vcc 2.625 V, vdd 1.14 V and 125 °C the buffer's idle steering devices reach Vce 1.587 V, the divider's follower sinks 1.555 V and the duty detector's cascodes 1.471 V. The follower sinks take their Vce from vcc and not from vdd, so their miss holds with vdd at 1.26 V as well, a pairing that no bench has run. A fix brought those blocks to 1.35 V on the quad bench but is not in the product, because the whole deck with it was not shown to lock at fast (doc/notes/supply-split.md). |
| drift_125c | The logic bench's drift case fails and stays in as a listed miss. A loop calibrated at −40 °C with vctrl at 0.477 V must take up +5.02 % of drift on the way to 125 °C (200 us in the case), which needs 0.21 V of vctrl below it where the window gives 4.1 %, and the centring steps only one code per 160 us behind its 51 to 78 us filter. The loop then loses lock once and relocks through a band search. |
| tt_full | The one whole transistor run to lock at tt acquired in about 160 ns and then stopped at 700 ns of 1.32 us with 'Timestep too small', so it printed no figure. |
| vco_band_step | The vco bench and the fit read each band 0.6 ns after its step. The period still drifts by about 0.2 % over the next 4 ns (self-heating and the band plates' bleed), and the range, overlap and Kvco/f figures carry that error. |
| pump_mismatch | The pump's UP to DN mismatch reaches 9.1 % at the window ends at fast against the plan's 3 %. At the locked vctrl it is 1.0 % at tt, 0.4 % at slow and 2.6 % at fast. |
| pfd_reset_width | The reset pulse at the pump lasts about 200 ps at tt, 250 to 260 ps at slow and 170 ps at fast, above the plan's 120 to 200 ps at slow. A shorter pulse leaves the pump's internal nodes unsettled and raises the charge gain again. |
| pump_charge_gain | The PFD was rebuilt, and the model now follows the transistor step response within about 2 % at every corner. CI does not read the held-vctrl charge gain itself. |
| bias_saturation | The V-to-I's sink device (Vbc +0.46 V at tt, +0.53 V at fast) and the output buffer's tails still sit in saturation, and the output buffer's own benches were not rerun after its trim reference was resized. |
| pfd_vctrl_slope | The zero-charge offset of PFD and pump moves by about 110 ps/V with vctrl, because the pump's switch thresholds follow vctrl. Over the monitor window (0.45 to 0.70 V) it runs from about −10 to +18 ps at tt, −24 to +6 ps at slow and −1 to +28 ps at fast, so a lock near the window's top at fast would miss the 25 ps static phase error. The loop bench reads the row at the lock point of its band search. |
| pd_exit_bias_wait | After pd falls the bias settles within 1 % in 1.30 to 1.55 us, and the sequencer waits 3.0 us in BIAS (WAKE_CYCLES) and 0.1 us in RING before the band search counts. No run has checked the band chosen after a power-down exit. |

No run has measured the whole deck's current with pd high.
