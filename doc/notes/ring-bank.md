# Band bank: switch voltage and step sizes

Each bit of the bank is a pair of cap_cmim, one on each collector of a stage, joined by one sg13_lv_nmos. Both plates of the switch are bled to vss through 30 kOhm rppd, and so is each band input inside the block. One switch across the pair sees the differential swing only, so it needs half the width of a switch to ground for the same resistance.

A stage with its bank is written once, as the sub-circuit vp_ring_stage in analog/vp_ring.sp, and vp_ring instantiates it four times (xs0 to xs3). Inside the ring the switch plates of stage K and bit B are therefore xring.xsK.mpB and xring.xsK.mnB, and the tail of stage K is xring.xsK.t. Writing the stage once changed no result. In a short deck of the unloaded ring with vp_vi at tt, band 8 and mid-window, the operating point (sp, sn, c0p, e1p and the vcc current) and the period of a 3 ns run (284.956 ps) agree to seven digits with the earlier flat netlist.

## Gate to plate voltage when a bit turns on
In the first vco runs the band bits were ideal steps. When a bit turned on, its channel charge and the collector swing took the plates about 60 mV below vss while the gate was already at vdd, and the vco bench printed lv_max = 1.26 V at tt. At fast, with vdd at 1.26 V, that case passes 1.3 V. The logic drives the bits through real gates, so the bench now feeds each band input through 1 kOhm with 10 fF of wire, and lv_max at fast equals vdd (1.26 V), set by a closed switch whose plates sit at vss. The margin to 1.3 V is small, so a band driver much stronger than 1 kOhm should be checked again in the loop bench.

## Step sizes
The bleed resistor adds about 3 fF to each plate, a large share for the 10 fF unit and a small one for the 160 fF top bit, so the upper bits weigh more than binary. The step between the two fastest bands is 3.4%, but the steps at a carry are larger, the largest being from band 7 to band 8 (5.4% at mid-window, tt). The bank spans 2.5 at mid-window against 2.24 for an exact binary bank with a 4% top step. Every band still overlaps its neighbours by more than 160 MHz at every corner, and band search should expect a carry step to leave vctrl up to 0.11 V from mid-window.

## Supply ramp
The supply-ramp bench (benches/ramp.py) brings up vcc in 100 ns with the band code at reset, then vdd, and prints the worst sg13_lv terminal voltage of vp_bias, vp_vi, vp_ring and vp_lpf. We run it at fast only. Fast has the highest supplies (vcc 2.625 V, vdd 1.26 V) and the fastest edges, so the ramp couples the largest step through the bank capacitors onto the open switch plates, and every sg13_lv device that sits across vdd sees its highest voltage there.

With the filtered centring DAC in vp_vi, the bench printed lv_max = 1.26 V at fast (`signoff sim signoff/volute.toml ramp --corner fast`, schematic), set by x1.xmip4 of vp_bias at vdd, in 308 s of CPU. The worst Vce during the ramp was 1.98 V at a tap follower sink of stage 1 (x2.xs1.xqdn), while its tail was still off; the bench bounds no Vce, because the Vce bound holds in steady state.
