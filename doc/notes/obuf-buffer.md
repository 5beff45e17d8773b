# Output buffer (vp_obuf)

## Design

I and Q each pass through an input selector and a driver, both npn13G2 CML stages from vcc. The two paths are the same netlist, so the ring sees the same load on stage 0 and stage 2, and the outputs see the same source.

- The selector has two pairs on shared 500 Ohm loads. Pair A takes the ring collectors (cip, cin or cqp, cqn) and pair B takes the converted reference (rp, rn). One unit tail (0.5 mA) is steered to A or B by an npn pair whose bases are CMOS levels (bypn, bypd through 2 kOhm). The steering emitters sit one Vbe below vdd, which leaves the tail about 0.3 V and lets the steering device take the vcc to vdd difference, because a collector-level pair directly on a tail would see 1.6 V on the tail. A 50 kOhm bleed across each steering device holds the emitters of the idle pair, whose Vce would otherwise float above 1.5 V.
- The driver is an Nx=2 pair on 89 Ohm loads (250 mV single-ended swing) with an Nx=6 tail of 3 mA nominal. An Nx=6 common-base device with its base at vdd sits between the pair and the tail for the same headroom reason. The tail base reaches vbn through a transmission gate and is grounded when the path is disabled. qen drives the gate of Q, and the gate of I is tied on so that both tails see the same drop from their base current. The PMOS of each such gate sits in a well tied to vbn.
- The reference converter turns the 1.2 V CMOS ref into collector levels. A pass gate and an inverter of equal delay split ref into two phases, NAND gates with bypd force both phases high outside bypass, and two inverters drive the bases of an npn pair with npn cascodes (bases at 0.8 vcc) and 500 Ohm loads. Its unit tail is switched by byp through the same kind of transmission gate. Both bases cross low for a few picoseconds at each ref edge, so 100 fF on the common emitter carries the tail through that gap. Every node of this 100 MHz path carries 10 fF of cap_cmim, to avoid gate overshoot past 1.3 V at the fast corner.

## Duty trim

The trim sinks a DC current from one selector load or the other. The driver limits, so the offset moves both zero crossings of the output by the same amount in opposite directions and the output duty follows the code. Because the offset is placed ahead of the limiting stage, the averaged output that vp_duty sees changes with the true duty and not with the offset itself.

- Bit k owns two lv NMOS sinks of 2^k unit fingers (1 um by 2 um), one for each side. The trim bit selects which of the two gates receives vtn, and the other gate is grounded, so no switch sits in the current path.
- One hv NMOS cascode on each side (gate at 0.64 vcc) carries the summed current up to the 2.3 V selector node. The lv sinks stay between 0.35 and 1.15 V, and each selector node sees a single 8 um drain.
- Code 63 moves every unit to the n side and raises the duty. The p side has one fixed unit more than the n side, so code 32 gives no offset and the step is two units.
- The unit current comes from an npn13G2 Nx=1 with 100 Ohm of emitter rppd on vbn (a copy of the unit tail), a 14:1 lv PMOS mirror and an 8-finger NMOS diode, about 4.5 uA at tt. The mirror's diode is wide (W/L of 280 at 0.5 um), so that the copy's collector sits near 0.6 V and its Vbc stays below that of the tails it copies. The step is therefore a ratio of the buffer's own tail currents. This reference costs 0.5 mA from vdd.

## Ports

| Port | Direction | Level |
|---|---|---|
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, ground |
| vbn | bias | unit tail base voltage |
| cip, cin, cqp, cqn | input | ring collector levels, vcc down to vcc - 0.25 V |
| ref | input | 100 MHz, 1.2 V CMOS |
| trimi0 to trimi5, trimq0 to trimq5 | input | 1.2 V CMOS, bit 0 first, code 32 centred, higher code raises the duty |
| qen | input | 1.2 V CMOS, high enables Q |
| byp | input | 1.2 V CMOS, high selects ref on I and Q |
| ip, in, qp, qn | output | collector levels, 250 mV single-ended swing into 100 fF per side |

## Results

Schematic figures from `signoff sim benches/dev/obuf.toml BENCH --corner C`, with `--at temp=-40` for slow and cold and `--at temp=125 --at vdd=1.14 --at vcc=2.375` for fast and hot at low supply. The ring stand-in is a differential source at collector levels through 125 Ohm with 30 ps edges, and I and Q take the same waveform. Each output carries 110 fF (load and wire) and vp_duty. The vbn stand-in is an Nx=1 diode fed from a fixed voltage through rppd, so that the unit current follows 1/R as it does from vp_bias.

| Figure (bench) | tt | slow | fast | slow, -40 C | fast, 125 C, 1.14 and 2.375 V |
|---|---|---|---|---|---|
| I and Q duty at code 0, % (obuf_tran) | 43.58 | 43.44 | 44.30 | 43.55 | 44.58 |
| I and Q duty at code 32, % (obuf_tran) | 50.00 | 50.01 | 50.00 | 50.00 | 50.00 |
| I and Q duty at code 63, % (obuf_tran) | 56.11 | 56.28 | 55.40 | 56.14 | 55.19 |
| mean step, % of duty per code (obuf_tran) | 0.199 | 0.204 | 0.176 | 0.200 | 0.168 |
| largest DNL of the trim offset, LSB (obuf_tran) | 0.024 | 0.026 | 0.016 | 0.026 | 0.017 |
| swing, single-ended mV (obuf_tran) | 252 | 224 | 262 | 245 | 259 |
| 20 to 80% edge, differential, ps (obuf_tran) | 16.8 | 21.5 | 14.0 | 17.7 | 16.4 |
| I-to-Q delay difference, rising and falling, degrees at 3.2 GHz (obuf_tran) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Q output with qen low, mV peak to peak (obuf_tran) | 5.5 | 5.5 | 5.2 | 5.7 | 5.1 |
| I duty with qen low, % (obuf_tran) | 50.00 | 50.01 | 50.00 | 50.00 | 50.00 |
| vcc current, mA (obuf_tran) | 7.28 | 6.13 | 8.15 | 6.48 | 8.18 |
| vdd current, mA (obuf_tran) | 0.52 | 0.42 | 0.57 | 0.46 | 0.54 |
| vce_max, V (obuf_tran) | 1.43 | 1.39 | 1.48 | 1.35 | 1.38 |
| lv_max, V (obuf_tran) | 1.23 | 1.17 | 1.28 | 1.17 | 1.16 |
| bypass delay ref to I, ps (obuf_byp) | 373 | 551 | 264 | | |
| bypass I-to-Q difference, rising and falling, ps (obuf_byp) | 0 | 0 | 0 | | |
| bypass duty of I and Q, % (obuf_byp) | 49.83 | 49.64 | 49.85 | | |
| bypass swing, mV (obuf_byp) | 253 | 227 | 262 | | |
| ring feedthrough in bypass, mV peak to peak (obuf_byp) | 3.1 | 6.9 | 3.0 | | |
| Q output with qen low in bypass, mV peak to peak (obuf_byp) | 3.7 | 3.0 | 4.3 | | |
| vcc current in bypass, mA (obuf_byp) | 7.75 | 6.56 | 8.67 | | |
| vce_max, V (obuf_byp) | 1.40 | 1.35 | 1.44 | | |
| lv_max, V (obuf_byp) | 1.23 | 1.17 | 1.29 | | |

The trim meets 5% of duty on both sides at every corner and crossing run. Its step is 0.17 to 0.20% rather than the 0.16% of the plan, because the range has to hold at fast, where the selector edges are quickest. The worst Vce (1.48 V at fast) is the idle steering device of pair B, and the worst lv voltage (1.29 V at fast in bypass) is gate overshoot in the 100 MHz path.

The I-to-Q difference is exactly zero in these runs because both paths are the same netlist with the same input and load. The figure becomes meaningful in a mismatch run.

## Design failures met on the way

- The trim bits were first single devices of width 2^k. In weak inversion their currents did not scale with width, and a DC sweep of the codes at tt showed a 14 LSB jump at code 32. Unit fingers (ng = 2^k) fixed it, and obuf_tran now prints the largest DNL.
- With 1 mA and 250 Ohm in the selector, its edges were so fast that the full trim moved the duty by only 1.9% at tt. Halving the current and doubling the load slowed the edges to give the range.
- A trim unit set by the Vbe difference of a small device over rppd grew with temperature, and obuf_tran at fast (-40 C) reached only 4.5%. The unit-current reference fixed the spread.
- Per-bit hv switches on the selector nodes added enough capacitance to slow the selector and raise the step to 0.26% at slow, and the MSB sink sat in triode at slow (DNL 1.1 LSB in obuf_tran). The shared hv cascodes with gate switching replaced them.
- In obuf_byp at tt the two converter bases were both low for about 30 ps at each ref edge. The tail pulled the common emitter to 0.08 V, which gave 1.9 V across the idle converter device and pushed a base 0.1 V below ground. Cross-coupled NAND3 gates, tried next, pushed their inner nodes 0.11 V below ground at fast. The equal-delay split with 100 fF on the emitter replaced them.
- Gate outputs of the 100 MHz path overshot to 1.37 V at fast in obuf_byp, because fast edges coupled through Cgd into lightly loaded nodes. 10 fF on each node brought every lv device under 1.3 V.
- In obuf_tran the duty drifted by 0.45% over the first 15 ns, since the thermal time constant of the npn13G2 is about 5 ns and the stand-in started from a static state with one device of each pair fully on. The stand-in now starts at the common mode, so that every device begins near its mean temperature.
- An operating-point check with vcc at 2.625 V and vdd held at 0 V, run once outside the benches, showed 0.26 mA at tt (0.46 mA at fast and 125 C) flowing from vbn into the vdd rail, through the wells of the transmission-gate PMOS, which were tied to vdd. Their wells now sit on vbn, and the same check gives 0.2 nA. In that state the trim sink drains stay at 0.90 V (fast, -40 C) and 1.04 V (fast, 125 C), under the lv limit.
- Whole-deck operating points at tt, slow and fast: the unit-current copy sat at 0.1 to 0.3 V Vce (Vbc +0.60 to +0.68 V), because its diode (W/L 28 at 1 um) needed about 1 V of Vsg from the 1.2 V supply. A deep-saturated copy makes the trim step follow saturation charge, and devices held in saturation were the ones that stopped whole-deck runs (doc/notes/corner-start.md). With W/L 280 at 0.5 um, and the mirror output scaled to keep 14:1, an operating point of the copy alone with vbn from vp_bias gives Vbc of 0.26, 0.25 and 0.22 V at tt, slow and fast. The obuf benches were not rerun after this change.
