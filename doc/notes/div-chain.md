# Divider chain

The feedback path takes the ring's stage-1 emitter-follower tap, divides it by 4 in two CML stages from vcc, converts it to a 1.2 V CMOS clock and divides that by 6, 7 or 8 in a counter whose rising edge goes to the PFD. The three blocks are vp_div4, vp_c2c and vp_tspc. The counter keeps the name vp_tspc, although it is now built from static flops.

## vp_div4

- Two master-slave ÷2 stages in npn13G2. Every latch is a clock pair under a data pair and a cross-coupled hold pair.
- Every latch has a 0.5 mA tail (Nx=1 with 100 Ohm, the vbn unit) and 500 Ohm rppd loads, so the swing is 250 mV single-ended.
- The first stage's clock pairs take ckp and ckn at EF levels. The data and hold pairs take collector levels, so no pair with EF bases has its loads at vcc.
- The first-stage slave drives two emitter followers with 0.5 mA sinks. Each sink has 500 Ohm of rppd in series, which holds its Vce below 1.5 V at the fast corner. The followers clock the second stage at EF levels.
- outp and outn are the second-stage slave collectors, at collector levels.
- The block takes six vbn units: two in each stage and two in the followers.

## vp_c2c

- Each input drives an npn13G2 follower with a 10 kOhm rppd pull-down. A 6.3 µm cap_cmim couples each follower to a gate node that rppd holds at the trip level of a diode-connected inverter replica, so no sg13_lv gate sees the vcc level.
- Two inverters (PMOS 4 µm, NMOS 2 µm) on each side square the signal, and a small cross-coupled pair between the second inverters holds the two sides in antiphase.
- The output inverter (NMOS 3 µm, PMOS 11 µm) drives the counter's clock. A dummy inverter of the same size loads the other side.
- The dummy carries a 25 fF cap_cmim, close to the clock wire and the counter's input, and each second-inverter output carries 7.6 fF. Without them the unloaded dummy overshot vdd and set the converter's worst terminal voltage (see Problems met).

## vp_tspc

The counter is a four-flop Johnson ring. Its feedback is d1 = !((q3 | div1) & (q4 | sel)) with sel = !(div0 | div1), which closes the ring after q3 for ÷6, after q4 for ÷8, and on q3 and q4 together for ÷7. The third flop takes q2 & (q1 | q3) instead of q2. This leaves the counting cycle unchanged and sends every other state into it, so the counter needs no reset.

| div1, div0 | Ratio | Feedback closed after |
|---|---|---|
| 0, 0 | 6 | q3 |
| 0, 1 | 7 | q3 and q4 |
| 1, 0 | 8 | q4 |

Each flop is a static master-slave pair of transmission-gate latches on ck and ckb, written once as vp_tspc_flop and placed four times. Every node is driven in both clock phases, so no node floats between edges.

- Every gate output carries a cap_cmim (2 to 4 fF) that slows its edges. The kick that an edge couples into a neighbouring node grows with the edge rate, and at the fast corner a node may leave the rails by only 40 mV.
- The clock enters through 6 kOhm of rppd with 10 fF on the input, which sets the edge rate of ck and ckb. ck passes an always-on transmission gate, so that its edges line up with those of ckb.
- Stack nodes whose bottom input can sit low are tied through a small PMOS to zt, a level about one threshold below vdd. They then never float, and never sit at a rail where the next edge would push them past it.
- In the third-stage NAND the node between the NMOS is instead tied to the output through an NMOS gated by q2b, which switches one inverter ahead of q2.
- The feedback and third-stage gates that set the counter's speed at the slow corner use mostly 0.3 µm devices. The gate that forms q1 | q3 is not on a timing path and uses 0.15 µm devices with a 4.1 fF load, because its output is kicked by the next gate's edges.

The counter holds 31 cap_cmim (58 µm², about 94 fF in all). vp_c2c gained 3 cap_cmim (26 µm², about 40 fF).

### Output stage

fb is driven by one plain inverter from the first flop's output q1, so every rising edge of fb comes from the same flop and the same clock edge. A copy of this stage can stand in for the counter wherever fb must have the product's edge.

| Device | Size | Input |
|---|---|---|
| NMOS | w = 0.6 µm, l = 0.13 µm | q1 |
| PMOS | w = 1.2 µm, l = 0.13 µm | q1 |

q1 is the output of a 0.3/0.6 µm inverter with a 2.1 fF cap_cmim. fb is loaded by the PFD's input and 10 fF of wire.

## Ports

| Block | Ports |
|---|---|
| vp_div4 | vcc vss vbn ckp ckn outp outn |
| vp_c2c | vcc vdd vss vbn inp inn out |
| vp_tspc | vdd vss clk div0 div1 fb |

## Testbenches

All three are schematic testbenches, run with `signoff sim benches/dev/div.toml BENCH --corner CORNER`.

- **chain** (benches/div_chain.sp) drives vp_div4 from an npn13G2 follower with a 3.7 kOhm rppd pull-down, fed through 50 Ohm by a 250 mV sine at collector levels. It loads the chain with 10 fF on every signal net, 15 fF on the counter clock, and two minimum inverters with 10 fF on fb. For each ratio it walks the list 1.8, 2.0 ... 4.6 GHz up from the bottom and down from the top, and stops each walk at the first frequency where four consecutive periods of fb are each N input periods within a quarter of an input period. A figure of 4.6 GHz or 1.8 GHz is therefore the end of the list, not a limit of the chain. Duty, currents and the fb edge figures come from a 3.2 GHz run at N = 32. vce_max and lv_max are the worst over every run.
- **powerup** (benches/div_powerup.sp) ramps vcc, vdd and the bias reference in 20 ns each, in three orders (vcc first, vdd first, all at once), with the ring tap stopped and the ratio at 6. Its vce_max is taken after everything has settled.
- **counter** (benches/div_counter.sp) clocks vp_tspc alone through 50 Ohm and a copy of the converter's last two inverters. It starts from each of the 16 flop states at each ratio, held in the operating point, clocks at 1.15 GHz (4.6 GHz at the ring), and counts the start states after which the next two fb periods are not N/4 clocks (entry_fail). From state 0 it then walks the clock up through 0.8, 1.0, 1.1 ... 1.6 GHz at each ratio and stops at the first rate where four fb periods are not each N/4 clocks. The 800 MHz run at N = 32 gives the supply current.

lv_max is the worst voltage between any two terminals of any sg13_lv device of the converter and the counter, and vce_max the worst npn13G2 collector-to-emitter voltage.

## Results

All figures are schematic figures from `signoff sim benches/dev/div.toml BENCH --corner CORNER`, with the counter and converter as committed here. CPU time is the user time of the whole command on a shared machine.

Chain testbench:

| Figure | tt | slow | fast |
|---|---|---|---|
| f24_min_ghz, f24_max_ghz | 1.8, 4.6 | 1.8, 4.6 | 1.8, 4.6 |
| f28_min_ghz, f28_max_ghz | 1.8, 4.6 | 1.8, 4.6 | 1.8, 4.6 |
| f32_min_ghz, f32_max_ghz | 1.8, 4.6 | 1.8, 4.6 | 1.8, 4.6 |
| duty_pct (converter output, 800 MHz) | 49.8 | 49.2 | 50.1 |
| fb_spread_ps (fb rising edges against the N-period grid) | 1.66 | 1.59 | 0.51 |
| fb_low_max_mv, fb_high_droop_mv | 0.20, 0.38 | 0.18, 0.34 | 0.23, 0.39 |
| i_div4_vcc_ma | 3.14 | 2.81 | 3.55 |
| i_c2c_vcc_ma, i_c2c_vdd_ma | 0.31, 0.30 | 0.27, 0.26 | 0.36, 0.38 |
| i_tspc_vdd_ma | 0.033 | 0.030 | 0.037 |
| vce_max | 1.35 | 1.31 | 1.42 |
| lv_c2c_max, lv_tspc_max | 1.236, 1.234 | 1.171, 1.180 | 1.298, 1.293 |
| CPU time, s | 899 | 916 | 1028 |

Power-up testbench:

| Figure | tt | slow | fast |
|---|---|---|---|
| vce_max (settled) | 1.27 | 1.21 | 1.36 |
| lv_c2c_max, lv_tspc_max | 1.210, 1.226 | 1.148, 1.164 | 1.261, 1.284 |
| CPU time, s | 365 | 528 | 419 |

The counter draws 33 µA at tt in the chain testbench, against 57 µA for the TSPC counter that it replaces.

lv_max, printed by both testbenches, is the larger of the two lv figures. It is at or below 1.3 V in both testbenches at every corner, with the least margin in the converter at fast (1.5 mV). The counter testbench gives 1.297 V at fast, over every start state and clock rates to 1.6 GHz.

Counter testbench:

| Figure | tt | slow | fast |
|---|---|---|---|
| entry_fail | 0 | 0 | 0 |
| f24_clock_max_ghz, f28_clock_max_ghz, f32_clock_max_ghz | 1.6, 1.6, 1.6 | 1.2, 1.2, 1.3 | 1.6, 1.6, 1.6 |
| i_tspc_vdd_ua (800 MHz, N = 32) | 33.4 | 30.7 | 37.5 |
| lv_max | 1.247 | 1.183 | 1.297 |
| CPU time, s | 641 | 535 | 676 |

The counter counts every ratio to 1.2 GHz at slow, where 1.15 GHz (4.6 GHz at the ring) is needed. A clock-rate figure of 1.6 GHz is the end of the list.

## Problems met

- **Overshoot in the TSPC counter.** The first counter, four nine-transistor TSPC flops, left its rails at every corner. lv_max was 1.51 V at fast, 1.44 V at tt and 1.35 V at slow in the chain testbench, and 1.40 V at tt in the whole deck (loop slice run). Each case was a switching edge kicking a node that was floating or held only by a keeper. The worst were the stacked PMOS node of the feedback gate, kicked past vdd by a q3 or q4 edge while a fixed input held its branch off, a flop's precharge node kicked by the clock edge, and the third-stage NMOS stack node at the first clock edge of a power-up. Keepers removed single cases, and slower clock edges and the other stack order gained 16 and 30 mV, far less than needed, because every dynamic node of a TSPC flop is kicked by the clock. We replaced the flops with static transmission-gate flops, added a cap_cmim to every gate output and tied every stack node. The chain testbench at fast now gives 1.293 V for the counter.
- **Static counter too slow at the slow corner.** With 0.15 µm devices in every gate, the static counter missed counts at 1.2 GHz at slow (counter clocked alone, in a deck not kept as a testbench). The feedback gate and the third-stage gate each took about 185 ps, and the master's feedback inverter had not settled when the clock rose. The gates on the two timing paths now use 0.3 µm devices, and the counter counts to 1.2 GHz at slow with 1.15 GHz needed.
- **Kick back into the gate input.** With the wider third-stage NAND, its rising output coupled through the channel of its upper NMOS into that NMOS's gate (q1 | q3) and lifted it 42 mV above vdd at fast. The upper NMOS and the gate that forms q1 | q3 went back to 0.15 µm, the PMOS on q2 went back to 0.15 µm to slow the rising edge, and the node's cap grew from 2.1 to 4.1 fF. Reordering that NAND (q2 on top) was tried and rejected, because its stack node then fell to −75 mV when q1 | q3 fell before the PMOS tie turned on.
- **Stack nodes in start states.** The first start-state runs began with uic, so every node outside the flops started at 0 V. From one state the stack node of the q1 | q3 gate fell to −40 mV at fast, and at ratio 6 the stack node of the q4 | sel gate, which had no tie, was left at 0 V and kicked below it when nsel settled (1.39 V across the device). A supply ramp can leave such a node at 0 V as well. The q1 | q3 stack node's cap grew from 2.1 to 7.6 fF, and both feedback NANDs' stack nodes now have the PMOS tie to zt. The testbench now starts from an operating point.
- **Held master in the counter testbench.** The first form of the counter testbench held both latches of every flop in its operating point. The master, held against its own input gate, jumped when the run started and took lv_max to 1.34 V at fast (853 s of CPU). In a shortened copy of the testbench, flop 1's mb reached 1.306 V at N = 28 from state 0, and 1.282 V once the master was left free. The testbench now holds only the slaves.
- **Unloaded converter dummy.** The dummy output inverter of vp_c2c had no load, and its output overshot vdd until lv_max of the converter reached 1.302 V at fast (the first form of the counter testbench, which ran the chain at 4.2 GHz in each ratio). It now carries the clock's load, and the second-inverter outputs carry 7.6 fF each.
- **Timestep aborts.** The chain testbench at tt aborted at 2 GHz with "timestep too small" on an npn13G2 whenever the step limit was 6 ps or more. The same deck ran with self-heating off (selft=0). The testbenches now hold the step at 4 ps, and the power-up testbench at 10 ps, where 100 ps had failed.
- **Operating point NaN.** Several settings of the chain testbench stopped in the operating point with NaN on every node, after "The temperature limiting function received NaN". Changing a device width or a divide ratio was enough to trigger it. The chain testbench therefore ramps every source from 0 V, the power-up testbench starts with gmin stepping (noopiter) and 1 GOhm from every node to ground (rshunt), the vbn diode is fed from a resistor instead of an ideal current, and the stand-in transistors run without self-heating. The transistors of the three blocks keep self-heating.
- **Converter too slow.** With a 2/4 µm amplifier and a 15 fF speed-up capacitor, the converter's output reached only 0.7 V at 1.1 GHz at slow, and the counter stopped at 4.4 GHz input (chain testbench, slow, N = 32). That was an earlier converter with a resistor-chain level shift, since replaced by the AC-coupled one.
- **First stage counting twice.** With 1 mA latches and 250 Ohm loads, the first stage toggled twice on one crossing of the sine clock below 2.4 GHz at tt. At 0.5 mA and 500 Ohm the divider counts from 1.4 to 6.0 GHz at tt, to 6.2 GHz at slow and to 7.0 GHz at fast. These were runs of vp_div4 and vp_c2c behind the chain testbench's stand-ins, made while designing and not kept as a testbench.

## Open

- The margins to the 1.3 V limit are small at fast: 1.5 mV in the converter and 6.7 mV in the counter (chain testbench). Both are set by edges coupling into the next node (the converter's second inverters and dummy, and the counter's gate outputs). Any change that makes an edge faster, such as a lighter load on the converter, needs the chain testbench at fast again.
- The whole deck's figure (loop_lv_max, 1.40 V at tt in the TSPC feedback gate) has not been rerun with the static counter. The loop bench's slice run gives it.
- The chain and the counter ran at the four crossings in doc/notes/crossings.md. At slow and -40 C the counter counts ÷6 and ÷7 one clock long above 4.2 GHz in the chain, short of the 4.6 GHz target here and above the 3.74 to 4.13 GHz that the loop needs.
