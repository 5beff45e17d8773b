# Divider chain

The feedback path takes the ring's stage-1 emitter-follower tap, divides it by 4 in two CML stages from vcc, converts it to a 1.2 V CMOS clock and divides that by 6, 7 or 8 in a TSPC counter whose rising edge goes to the PFD. The three blocks are vp_div4, vp_c2c and vp_tspc.

## vp_div4

- Two master-slave ÷2 stages in npn13G2. Every latch is a clock pair under a data pair and a cross-coupled hold pair.
- Every latch has a 0.5 mA tail (Nx=1 with 100 Ohm, the vbn unit) and 500 Ohm rppd loads, so the swing is 250 mV single-ended.
- The first stage's clock pairs take ckp and ckn at EF levels. The data and hold pairs take collector levels, so no pair with EF bases has its loads at vcc.
- The first-stage slave drives two emitter followers with 0.5 mA sinks. Each sink has 500 Ohm of rppd in series, which holds its Vce below 1.5 V at the fast corner. The followers clock the second stage at EF levels.
- outp and outn are the second-stage slave collectors, at collector levels.
- The block takes six vbn units: two in each stage and two in the followers. With the testbench's bias stand-in that is 3.2 mA at tt.

## vp_c2c

- Each input drives an npn13G2 follower into a chain of five 2 kOhm rppd to vss, tapped at 0.4 of the follower level. The tap sits near 0.6 V, and no gate behind it can see more than 0.4 of (vcc − Vbe), which is below 0.8 V with the tails on or off and at any supply ramp slower than a few nanoseconds.
- A 73 fF cap_cmim across the upper 6 kOhm restores most of the swing at the clock frequency.
- A complementary self-biased amplifier (NMOS 6 µm, PMOS 12 µm, both pairs and both tails) converts the two taps to one rail-to-rail node, and two inverters drive the counter. The second inverter's PMOS is 8 µm to centre the duty cycle.
- vbn is not used, because the rppd chains set the follower current.

## vp_tspc

- Four nine-transistor TSPC flops form a Johnson ring. The feedback gate d1 = !((q3 | div1) & (q4 | sel)), with sel = !(div0 | div1), closes the ring after q3 for 6, after q4 for 8, and on q3 and q4 together for 7.
- The third flop takes q2 & (q1 | q3). This leaves the counting cycle unchanged and sends every other state into it within 5 clocks, so the counter needs no reset.
- fb is driven by one inverter from the first flop's output, so every rising edge of fb comes from the same flop and the same clock edge.
- Each flop has the clocked NMOS at vss in its output stack and three weak keepers (0.15 µm by 0.5 µm) on its stack and precharge nodes.

## Ports

| Block | Ports |
|---|---|
| vp_div4 | vcc vss vbn ckp ckn outp outn |
| vp_c2c | vcc vdd vss vbn inp inn out |
| vp_tspc | vdd vss clk div0 div1 fb |

## Results

Schematic figures from benches/div_chain.sp and benches/div_powerup.sp, run with `signoff sim benches/dev/div.toml`.

| Figure | tt | slow | fast |
|---|---|---|---|
| f24_min_ghz, f24_max_ghz | 1.8, 4.6 | 1.8, 4.6 | 1.8, 4.6 |
| f28_min_ghz, f28_max_ghz | 1.8, 4.6 | 1.8, 4.6 | 1.8, 4.6 |
| f32_min_ghz, f32_max_ghz | 1.8, 4.6 | 1.8, 4.6 | 1.8, 4.6 |
| duty_pct (converter output, 800 MHz) | 49.9 | 50.3 | 50.3 |
| fb_spread_ps (fb rising edges against the N-period grid) | 0.15 | 0.18 | 0.12 |
| fb_low_max_mv, fb_high_droop_mv | 2.2, 1.9 | 2.4, 1.6 | 2.3, 1.9 |
| i_div4_vcc_ma | 3.16 | 2.82 | 3.55 |
| i_c2c_vcc_ma, i_c2c_vdd_ma | 0.32, 0.15 | 0.28, 0.12 | 0.37, 0.21 |
| i_tspc_vdd_ma | 0.057 | 0.041 | 0.079 |
| i_vcc_ma, i_vdd_ma | 3.48, 0.20 | 3.10, 0.16 | 3.92, 0.28 |
| vce_max (chain) | 1.34 | 1.30 | 1.40 |
| lv_c2c_max, lv_tspc_max (chain) | 1.23, 1.44 | 1.17, 1.35 | 1.29, 1.51 |
| vce_max (power-up) | 1.27 | 1.21 | 1.34 |
| lv_c2c_max, lv_tspc_max (power-up) | 1.23, 1.43 | 1.15, 1.33 | 1.27, 1.51 |

lv_max, printed by both testbenches, is the larger of the two lv figures.

The chain testbench drives vp_div4 from an npn13G2 follower with a 3.7 kOhm rppd pull-down, fed through 50 Ohm by a 250 mV sine at collector levels. It loads the chain with 10 fF on every signal net, 15 fF on the counter clock, and two minimum inverters with 10 fF on fb. For each ratio it walks the list 1.8, 2.0 ... 4.6 GHz up from the bottom and down from the top, and stops each walk at the first frequency where four consecutive periods of fb are each N input periods within a quarter of an input period. A figure of 4.6 GHz or 1.8 GHz is therefore the end of the list, not a limit of the chain. Duty, currents and the fb edge figures come from a 3.2 GHz run at N = 32. vce_max and lv_max are the worst over every run. One corner takes 9 to 14 minutes.

The power-up testbench ramps vcc, vdd and the bias reference in 20 ns each, in three orders (vcc first, vdd first, all at once), with the ring tap stopped. Its vce_max is taken after everything has settled.

## Problems met

- **Timestep aborts.** The chain testbench at tt aborted at 2 GHz with "timestep too small" on an npn13G2 whenever the step limit was 6 ps or more. The same deck ran with self-heating off (selft=0). The testbenches now hold the step at 4 ps, and the power-up testbench at 10 ps, where 100 ps had failed.
- **Operating point NaN.** Several settings of the chain testbench stopped in the operating point with NaN on every node, after "The temperature limiting function received NaN". Changing a device width or a divide ratio was enough to trigger it. We fixed it in the testbenches: the operating point starts with gmin stepping (noopiter), every node has 1 GOhm to ground (rshunt), the vbn diode is fed from a resistor instead of an ideal current, and the stand-in transistors run without self-heating. The transistors of the three blocks keep self-heating.
- **Converter too slow.** With a 2/4 µm amplifier and a 15 fF speed-up capacitor, the converter's output reached only 0.7 V at 1.1 GHz at slow, and the counter stopped at 4.4 GHz input (chain testbench, slow, N = 32). The 6/12 µm amplifier and 73 fF capacitor give a full swing to 1.3 GHz at slow.
- **First stage counting twice.** With 1 mA latches and 250 Ohm loads, the first stage toggled twice on one crossing of the sine clock below 2.4 GHz at tt. This appeared only after an unrelated change moved the operating point, so the chain counted from 1.8 GHz in one run and from 2.4 GHz in the next. At 0.5 mA and 500 Ohm the divider counts from 1.4 to 6.0 GHz at tt, to 6.2 GHz at slow and to 7.0 GHz at fast, and it counted from 1.4 to 2.2 GHz at three start phases of the clock at tt and fast. These were runs of vp_div4 and vp_c2c behind the chain testbench's stand-ins, made while designing and not kept as a testbench.
- **Overshoot in the counter.** The counter's dynamic nodes left the rails by up to 0.25 V at the fast corner (chain testbench), and lv_max was 1.54 V. The worst was the node between the two stacked PMOS of each flop's first stage: a data edge during the high clock phase lifted it to 1.5 V and held it there, also in the power-up testbench when the first clock edge arrived. The keepers removed that case. Moving the clocked NMOS to vss in the output stack removed the clock kick on the flop outputs. Slower clock edges (45 ps to 82 ps) gained 16 mV and the other stack order in the first stage about 30 mV. What remains is listed below.

## Open

- lv_max of vp_tspc is 1.51 V at fast, 1.44 V at tt and 1.35 V at slow, above the 1.3 V limit at every corner. In the chain testbench the worst pairs are the stacked PMOS node of the feedback gate against its output (a fixed input holds one branch off, and a q3 or q4 edge kicks the floating node past vdd) and a flop's precharge node against vdd. In the power-up testbench it is the stacked NMOS node of the third-stage gate against its output, at the first clock edge once the bias comes up. All are kicks into floating nodes at a switching edge, and none is a level from the vcc domain. Keepers on these gate nodes, as on the flops, are the next step.
- vp_c2c stays at 1.29 V at fast, 6 mV inside the limit, set by the output inverter's own overshoot.
