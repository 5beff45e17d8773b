# Band bank: switch voltage and step sizes

Each bit of the bank is a pair of cap_cmim, one on each collector of a stage, joined by one sg13_lv_nmos. Both plates of the switch are bled to vss through 30 kOhm rppd, and so is each band input inside the block. One switch across the pair sees the differential swing only, so it needs half the width of a switch to ground for the same resistance.

A stage with its bank is written once, as the sub-circuit vp_ring_stage in analog/vp_ring.sp, and vp_ring instantiates it four times (xs0 to xs3). Inside the ring the switch plates of stage K and bit B are therefore xring.xsK.mpB and xring.xsK.mnB, and the tail of stage K is xring.xsK.t. Writing the stage once changed no result. In a short deck of the unloaded ring with vp_vi at tt, band 8 and mid-window, the operating point (sp, sn, c0p, e1p and the vcc current) and the period of a 3 ns run (284.956 ps) agree to seven digits with the earlier flat netlist.

## Gate to plate voltage when a bit turns on
In the first vco runs the band bits were ideal steps. When a bit turned on, its channel charge and the collector swing took the plates about 60 mV below vss while the gate was already at vdd, and the vco bench printed lv_max = 1.26 V at tt. At fast, with vdd at 1.26 V, that case passes 1.3 V. The logic drives the bits through real gates, so the bench now feeds each band input through 1 kOhm with 10 fF of wire, and lv_max at fast equals vdd (1.26 V), set by a closed switch whose plates sit at vss. The margin to 1.3 V is small, so a band driver much stronger than 1 kOhm should be checked again in the loop bench.

## Step sizes
The bleed resistor adds about 3 fF to each plate, a large share for the 10 fF unit and a small one for the 160 fF top bit, so the upper bits weigh more than binary. The step between the two fastest bands is 3.4%, but the steps at a carry are larger, the largest being from band 7 to band 8 (5.4% at mid-window, tt). The bank spans 2.5 at mid-window against 2.24 for an exact binary bank with a 4% top step. Every band still overlaps its neighbours by more than 160 MHz at every corner, and band search should expect a carry step to leave vctrl up to 0.11 V from mid-window.

## Supply ramp
The supply-ramp bench (benches/ramp.py) brings up vcc in 100 ns with the band code at reset, then vdd, and prints the worst sg13_lv terminal voltage of vp_bias, vp_vi, vp_ring and vp_lpf. We run it at fast only. Fast has the highest supplies (vcc 2.625 V, vdd 1.26 V) and the fastest edges, so the ramp couples the largest step through the bank capacitors onto the open switch plates, and every sg13_lv device that sits across vdd sees its highest voltage there.

With the filtered centring DAC in vp_vi, the bench printed lv_max = 1.26 V at fast (`signoff sim signoff/volute.toml ramp --corner fast`, schematic), set by x1.xmip4 of vp_bias across vdd, in 296 s of CPU. The worst Vce during the ramp was 1.98 V at a tap follower sink (x2.xs0.xqdp). The bench bounds no Vce, because the Vce bound holds in steady state.

### Run span and cost
The run ramps vcc from 0 V in 100 ns, holds it for 100 ns with vdd at 0 V, ramps vdd in 100 ns and runs 50 ns more, 350 ns in all, under first-order gear with steps of at most 20 ps. Every step of the run sits at that 20 ps limit, because no node moves fast enough to shorten it, so the run costs one step per 20 ps of simulated time. The step limit keeps the ramps' edges and the peak resolved, so the span is what was cut. Until then vdd started at 500 ns and the run stopped at 750 ns.

To find where the worst voltage comes, the 750 ns deck that the bench wrote at fast in the CI run of commit 20d7921 was run again by hand with every sg13_lv and npn13G2 figure of the bench traced over time (build/runs/h4_ramp_probe, extracted ring):

| Interval | Worst sg13_lv terminal voltage | Worst npn13G2 Vce |
|---|---|---|
| vcc ramp, 0 to 100 ns | 0.33 V at 94.6 ns | 1.88 V |
| vcc alone, 100 to 200 ns | 0.33 V at 100 ns | 1.97 V at 111.7 ns |
| vcc alone, 200 to 500 ns | 0.21 V, falling to 0.19 V | 1.84 V, falling to 1.64 V |
| vdd ramp, 500 to 600 ns | 1.26 V at its end | 1.54 V |
| after the vdd ramp | 1.26012 V at 600.17 ns (x1.xmip4), vdd from 620 ns on | 1.48 V, falling |

The worst sg13_lv voltage comes 0.17 ns after the end of the vdd ramp, and nothing between the ramps comes near it. Between the ramps every figure only falls, so a vdd ramp that starts after 100 ns of vcc instead of 400 ns meets nodes that have settled less, which is the harder case. Fifty nanoseconds after the vdd ramp is three hundred times the time to the peak.

| Run at fast | vdd ramp | Stop | lv_max | Worst Vce in the log | Time points | Iterations | CPU |
|---|---|---|---|---|---|---|---|
| before (CI run of commit 20d7921) | 500 to 600 ns | 750 ns | 1.26012 V at x1.xmip4 | 1.97152 V at x2.xs1_xqdp | | | 375 s |
| before, the same deck by hand (probe above) | 500 to 600 ns | 750 ns | 1.26012 V | 1.97152 V | 37514 | 109061 | 323 s |
| after (`signoff sim signoff/volute.toml ramp --corner fast --samples 0 --out build/runs/h4_ramp_new_fast`) | 200 to 300 ns | 350 ns | 1.26012 V at x1.xmip4 | 1.97152 V at x2.xs1_xqdp | 17514 | 51307 | 168 s |

The time points and iterations come from ngspice's rusage, which the bench now prints to its log, and the CI run's deck is the one run by hand. They fall by 53 %, and they do not depend on the machine's load, while the CPU figures carry that load (the machine ran other work beside both runs of ours). lv_max is unchanged to the last printed digit. Only the fast corner was run, as the row is.
