# Block interfaces

Every analog block is one subcircuit in analog/, named as its file. The top level vp_top (volute_pll) joins them and carries one estimated wire capacitor on each routed net. This page fixes the ports and signal levels that the blocks agree on.

## Supplies and levels

| Net | Nominal | Range | Use |
|---|---|---|---|
| vcc | 2.5 V | 2.375 to 2.625 V | ring, V-to-I, divider, output buffer, bandgap |
| vdd | 1.2 V | 1.14 to 1.26 V | PFD, pump, monitor, converter, counter, logic |
| vss | 0 V | | ground and substrate of every device |

- Digital controls are 1.2 V CMOS levels, one port a bit, bit 0 first (band0 to band4).
- CML collector levels swing from vcc down by 250 mV single-ended, so their common mode is vcc minus 125 mV.
- EF levels are one Vbe below collector levels.
- No npn13G2 should see more than 1.5 V from collector to emitter in steady state, and no sg13_lv device more than 1.3 V between any two terminals, during power-up too. These are design targets. They are missed with pd high, in the PFD's receivers, and with vcc at 2.625 V at 125 °C (doc/datasheet.md, What stays open).

## Bias distribution

Every current is a bandgap voltage over an rppd resistor. Tails in the 2.5 V CML blocks are npn13G2 mirrors of one reference.

| Signal | Kind | Nominal | Consumer |
|---|---|---|---|
| vbn | npn tail bias voltage | 0.5 mA in an npn13G2 Nx=1 whose emitter has 100 Ohm rppd to vss | ring, divider, output buffer, duty detector |
| vmid | voltage, up to 10 kOhm source | 0.575 V | V-to-I reference input, pump hold switch |
| vlo, vhi | voltage, gates only | 0.45 V and 0.70 V | vctrl monitor |
| ibcp | current sink, 0.3 to 1.2 V compliance | 10 uA | pump reference |
| ibvm | current sink, 0.3 to 1.2 V compliance | 5 uA | vctrl monitor |
| ibdt | current sink, 0.3 to 1.2 V compliance | 5 uA | duty detector |
| ibvi | current sink, 0.5 to 2.5 V compliance | 100 uA | V-to-I tail |

A tail of n times the unit is an npn13G2 with Nx=n and 100/n Ohm of emitter rppd (at most 50 mV of degeneration).

## Ports

| Block | Ports, in order |
|---|---|
| vp_bias | vcc vdd vss pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi |
| vp_pfd | vdd vss ref fb hold freeze up upb dn dnb wide refout |
| vp_cp | vdd vss up upb dn dnb hold icp0 icp1 icp2 icp3 vmid ibcp vctrl |
| vp_lpf | vctrl vss |
| vp_vmon | vdd vss vctrl vlo vhi ibvm low high |
| vp_vi | vcc vdd vss vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn |
| vp_ring | vcc vdd vss vbn sp sn band0 band1 band2 band3 band4 c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n |
| vp_div4 | vcc vss vbn ckp ckn outp outn |
| vp_c2c | vcc vdd vss vbn inp inn out |
| vp_tspc | vdd vss clk div0 div1 fb |
| vp_obuf | vcc vdd vss vbn cip cin cqp cqn ref trimi0 to trimi5 trimq0 to trimq5 qen byp ip in qp qn |
| vp_duty | vcc vdd vss vbn ibdt ip in qp qn dutyi dutyq |
| vp_top (volute_pll) | vcc vdd vss ref pd hold freeze band0 to band4 ctr0 to ctr5 icp0 to icp3 div0 div1 trimi0 to trimi5 trimq0 to trimq5 qen byp fb low high wide dutyi dutyq ip in qp qn |

- The ring's collector nodes are c0p to c3n and its EF taps e0p to e3n. Stage k's output drives stage k+1, and stage 3 closes the ring with a crossover.
- I is taken from stage 0 collectors (cip, cin) and Q from stage 2 collectors (cqp, cqn). The divider clock pairs take the EF tap of stage 1, and stage 3's EF tap drives a second vp_div4 as the dummy load, so stages 1 and 3 see the same load.
- hold high resets the PFD, so both pump currents are steered away from vctrl, and ties vctrl to vmid through the pump's switch.
- freeze high resets the PFD in the same way and leaves vctrl on the filter. The pump's switch to vmid follows hold alone.
- wide goes high while UP or DN has lasted longer than about 1 ns and falls within 0.3 ns after the pulse ends. It is meant for the lock detector's phase check.
- The PFD receives ref and fb through identical receivers, and each pin carries the same 10 fF wire estimate. The output buffer's ref input is driven from the PFD's refout tap, so the selectors do not load the ref pin.
- The counter divides by 6, 7 or 8 for div1 div0 = 00, 01, 10.
- qen high enables Q. byp high selects ref on both I and Q through identical selectors.
- dutyi is high when I's duty cycle is above 50%, and dutyq likewise for Q.
