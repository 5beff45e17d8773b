# Control logic and registers

The control logic (rtl/vp_logic.sv) runs on the 100 MHz reference clock (clk). It starts the loop, finds the band, closes the loop, waits for lock, trims the duty cycle of I and Q and then keeps vctrl centred while it watches lock and the reference. Two small parts run on other clocks. The feedback counters and the reference monitor run on the feedback clock (fb), and the wide catcher of the lock detector is clocked by the PFD's wide flag.

| Module | Function |
|---|---|
| vp_logic | top level, output gating for a lost reference |
| vp_regs | register map, write events, read mux |
| vp_seq | start-up sequencer and status |
| vp_bandcal | band search by frequency count |
| vp_fbcount | feedback edge count over a synchronised gate |
| vp_lockdet | lock and loss of lock over 64-cycle windows |
| vp_refmon | reference monitor in the feedback domain |
| vp_trim | duty trim of I and Q by successive approximation |
| vp_centre | background centring of vctrl |
| vp_sync, vp_reset_sync | synchronisers |

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | reference clock, 100 MHz |
| rst_n | in | 1 | asynchronous power-on reset, active low |
| reg_write, reg_addr, reg_wdata | in | 1, 3, 8 | register write, taken on clk |
| reg_rdata | out | 8 | read data of reg_addr, combinational |
| fb | in | 1 | feedback clock from the counter |
| wide | in | 1 | PFD flag, UP or DN longer than about 1 ns |
| vlow, vhigh | in | 1 each | vctrl monitor, below 0.45 V and above 0.70 V |
| dutyi, dutyq | in | 1 each | duty comparators, 1 when the high share is above 50 % |
| pd | out | 1 | power-down of the analog blocks |
| hold | out | 1 | vctrl to vmid and PFD in reset |
| freeze | out | 1 | PFD in reset with vctrl kept on the filter |
| band, ctr, icp, div | out | 5, 6, 4, 2 | band, centring, pump and divide codes |
| trimi, trimq | out | 6 each | duty trim codes, a higher code raises the duty |
| qen, byp | out | 1 each | quadrature enable and reference bypass as applied to the buffer |
| ready, lock | out | 1 each | status pins |

| Parameter of vp_logic | Value | Meaning |
|---|---|---|
| REACH | 7 | count error over 128 cycles that the vctrl window absorbs at an end band |
| WALK | 2 | bands the search may count beyond the neighbour band |
| LOCK_TIMEOUT | 2000 | reference cycles of lock wait before cal_fail |
| CENTRE_WAIT | 16000 | reference cycles between centring steps (160 us, four time constants of the DAC's 40 us filter) |

## Register map

reg_rdata is combinational on reg_addr, and a write is taken on the clk edge where reg_write is high. Writes in the two cycles after reset release are ignored, because the register block leaves reset two clk edges after rst_n rises.

| Addr | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [1:0] div, [2] pd, [3] qen, [4] byp, [5] manual | div 2'b10, pd 0, qen 1, byp 0, manual 0 |
| 1 | ICP | rw | [3:0] pump code | 4 |
| 2 | BAND | rw | [4:0] band in use on read, manual band on write | 16 |
| 3 | TRIMI | rw | [5:0] I trim in use on read, manual code on write | 32 |
| 4 | TRIMQ | rw | [5:0] Q trim in use on read, manual code on write | 32 |
| 5 | CTR | r | [5:0] centring code in use | 32 |
| 6 | STATUS | r, bits 6 and 7 write-one-to-clear | [0] ready, [1] lock, [2] loss of lock, [3] cal_fail, [4] trim_fail, [5] ref_lost, [6] relock, [7] gap | 0 |
| 7 | reserved | r | reads 0 | 0 |

Writes act as follows:
- A CTRL write that changes div or manual restarts the sequencer from BIAS. A CTRL write that leaves both as they are does not restart it.
- div 2'b00, 2'b01 and 2'b10 give N = 24, 28 and 32. 2'b11 is no divide ratio, no bench has run it, and it must not be written.
- Setting pd powers the loop down at once. Clearing it restarts the sequencer from BIAS.
- A CTRL write that sets qen or clears byp requests a trim, which runs in READY (or at its place in the start-up) unless byp or manual is set.
- byp reaches the buffer at once in every state. The sequencer forces Q on during every trim and, while a trim is still due, in the states before READY. Elsewhere the buffer takes qen from CTRL.
- In manual mode the written BAND value is applied in the BAND state under hold, and a BAND write re-enters that state. TRIMI and TRIMQ are applied at once.
- ICP is applied at once. The sequencer never chooses a pump code of its own.

| Status bit | Set | Cleared |
|---|---|---|
| ready | on entering READY | on leaving READY, and at once by ref_lost |
| lock | by a good 64-cycle window | after two bad windows in a row, when the loop opens, and at once by ref_lost |
| loss of lock | when lock is lost in LOCK, TRIM or READY | when lock returns, or at a restart |
| cal_fail | on entering FAIL | when a restart or a band search begins |
| trim_fail | when a trim ends with a code at 0 or 63 | when a trim ends inside the range, or at a restart |
| ref_lost | after 8 feedback edges with no reference edge | once the reference is back and the reference domain has seen the flag |
| relock | when lock is lost in LOCK, TRIM or READY | by writing 1 to bit 6 (a new loss in the same cycle wins) |
| gap | when a PFD pulse past the wide threshold while locked froze the pump (a missed reference or feedback edge, or a frequency jump that also drops lock) | by writing 1 to bit 7 (a new event in the same cycle wins) |

## Sequencer

The sequencer leaves reset in BIAS with hold asserted and the band at 16. hold and pd come straight from flip-flops, so they never glitch.

| State | hold | freeze | Lock detector | Leaves when | Reference cycles |
|---|---|---|---|---|---|
| OFF | 1 | 0 | off | pd is cleared | as long as pd is set |
| BIAS | 1 | 0 | off | the bias has settled | 90 after reset (BIAS_CYCLES), 300 after power-down (WAKE_CYCLES), because the bias restarts in 1.30 to 1.55 us |
| RING | 1 | 0 | off | the ring has started | 10 |
| BAND | 1 | 0 | off | the band search is done | 424 to 431, about 135 more for each band walked (at most 696), about 290 when it ends at band 31 with no neighbour, 783 for a dead ring, 2 in manual mode |
| CLOSE | 0 | 0 | on | the loop is released | 2 |
| LOCK | 0 | 0 | on | four good windows in a row, a loss of lock (BAND, or FAIL for a second loss before READY), or the timeout (FAIL) | loop settling and four windows, at most LOCK_TIMEOUT |
| TRIM | 0 | 0 | on | the trim is done, or byp is set | 98 |
| READY | 0 | 0 | on | loss of lock, or a trim request | |
| REFLOST | 0 | 1 | off | the reference is back | 4, entered 3 cycles after the reference returns |
| FAIL | 1 | 0 | off | a restart, or a BAND write in manual mode | |

pd is asserted in OFF alone. Band search and trim are skipped in manual mode, and trim is skipped while byp is set. A lock wait that ends in lock goes to TRIM if a trim is due and to READY otherwise. The states from BAND to READY are left for REFLOST when the reference is lost.

The timing below comes from tests/rtl/tb_logic.sv, an RTL testbench whose loop is idealised (it pulls the ring onto the reference 150 cycles after the loop closes). The lock wait there is therefore a stand-in for the model's, and the other states are the logic's own.

| Step | Budget | RTL testbench |
|---|---|---|
| Bias settle and ring start | 1 us | 102 cycles, two of them reset synchronisation |
| Band search | 4.2 us | 427 cycles |
| Loop close, lock and lock detection | 2 us and 0.7 us | 281 cycles, of which 150 are idealised settling and 71 the good window with its return |
| Duty trim | 1.2 us | 98 cycles |
| Cold start to ready | 9.1 us | 909 cycles (9.09 us) |

### Special cases

- A lost reference stops clk. The reference monitor sets ref_lost from the feedback clock, and ready and lock are cleared and freeze is asserted by gates that do not need clk. When the reference is back, the sequencer passes through REFLOST and recloses the loop with its band kept. A reference lost during a band search restarts the search instead.
- Loss of lock in TRIM or READY sets relock and loss of lock and reruns the band search under hold. The trim is rerun after the relock only if it was still due.
- A band search that ends at band 0 or 31 out of reach, or a lock wait that times out, sets cal_fail and parks the loop in FAIL with hold asserted. byp still acts there.
- A trim interrupted by byp, by loss of lock or by a restart restores the codes of the last trim that finished.

## Band search

The search runs under hold, so vctrl sits at vmid and the PFD is in reset. Each step counts feedback edges over a window of reference cycles and compares the count with the window length, since the feedback clock of a ring on frequency equals the reference at every divide ratio.

1. A five-step binary search starts at band 16 with windows of 16, 16, 32, 64 and 128 cycles. A count above the window means that the ring is fast, so the trial bit is kept and the band moves towards 31.
2. The last step leaves a boundary between bands b and b + 1, one of which has been counted over 128 cycles. The other one is counted over 128 cycles next.
3. If both counts lie on the same side of 128, the pair moves one band towards the target and the new band is counted over 128 cycles. This repeats at most WALK times.
4. The band whose count is nearer 128 is chosen, and b wins a tie.
5. If the chosen band is 0 or 31 and its count is more than REACH away from 128, cal_fail is raised. 7 counts are 5.5 % of frequency, and a count 8 away (6.25 %) fails. The vctrl window absorbs about 6 % from mid-window at the lowest Kvco/f of 0.21/V.

The count is started and stopped by a gate that is synchronised into the feedback domain, and it is read once the closed gate has come back to the reference domain. A count that has not come back within two windows counts as zero. A dead ring therefore drives the search to band 0 and ends in cal_fail after 783 cycles.

Step 3 goes beyond the five steps and the neighbour check, and WALK = 0 removes it. It costs about 1.35 us for each band walked. A 16-cycle window counts a trial band up to 1/16 (6 %) fast as exactly 16, so that band is taken as slow and the search ends beside it, with the target up to two bands slower. The neighbour check looks one band further only. tests/rtl/tb_bandcal.sv sweeps 151 targets from 0.80 to 2.30 times the reference at band 0 with bands 2.5 % apart. With WALK = 0 (`iverilog -g2012 -Ptb_bandcal.WALK=0`) 25 searches missed the nearest band, one of them by two bands, and the worst chosen band inside the bank was 4.57 % off, about 0.22 V of vctrl at 0.21/V. With WALK = 2 the worst was 1.67 %, and 26 of the 155 searches of the bench walked at least one band.

## Lock detection

The lock detector counts feedback edges over back-to-back 64-cycle windows with its own gated counter. A window is good when the count is exactly 64 and no wide pulse was seen since the previous verdict. Lock is asserted after one good window and dropped after two bad windows in a row. The sequencer moves on to TRIM or READY only when the last four windows were good (settled), because a loop that slips by less than about 0.12 % passes single windows between its slips. A loss of lock in LOCK, TRIM or READY reruns the band search, and a second loss before READY is reached again ends in FAIL with cal_fail (the logic bench's slip_fast, slip_slow and out_of_reach cases).

The gate is launched on the falling edge of clk. In lock the feedback edges sit near the rising edges, so they sample the gate half a period away from its change and the count is exactly 64. A ring 0.5 % off frequency drifts by a third of a cycle a window and gives a count of 64 in most windows, so the wide flag is what keeps such a loop from reporting lock.

A wide pulse of about 1 ns sets a catcher flop clocked by wide. The reference domain synchronises it, counts it for the current window and clears the catcher. The wide level is sampled as well, so a flag that stays high is seen too.

## Reference monitor

A missed edge while locked is caught sooner. A PFD pulse that passes the wide threshold (about 1 ns) while lock is set clocks a catcher flop on wide itself, whose output asserts freeze through a gate, so the pump stops about 1 ns into the pulse instead of draining vctrl for the 8 edges that ref_lost needs. The catcher is cleared on a feedback edge once the Gray count shows reference edges again and the reference domain has seen the event, which it records in STATUS[7]. A lock window in which the catcher was set is not judged, unless the window before it was not judged either, so a one-edge or three-edge gap neither drops lock nor reruns the band search, while a loop that keeps raising wide (a frequency jump) still loses lock after a few windows. The logic bench's cases ref_stop (vctrl moves 2.3 mV before freeze, at most 30 mV), gap1_ready, gap3_ready, gap1_trim and gap3_trim (the filter's integrating capacitor moves at most 2.3 mV, no band search, STATUS[7] set and cleared by writing one) cover it; before the change the same cases moved vctrl by 182 mV before freeze and the capacitor by 144 to 153 mV.

The first form of the catcher sampled wide at the next feedback edge. That edge comes with the returning reference edge after a one-edge gap, so the sample missed the pulse, DN stayed on for a whole period and vctrl fell by 0.4 V through the filter resistor, which slowed the ring and started a slip (logic bench, gap1_ready). Clocking the catcher by wide itself fixed it. A window that was never judged after a gap also hid a real loss (the byp_relock case did not relock after a 12 % ring jump), so two unjudged windows in a row now count.

The reference domain keeps a 4-bit Gray count on the falling edge of clk, which the feedback domain synchronises. Eight feedback edges with no change of the count set ref_lost. The flag is synchronised back to the reference domain, whose synchronised copy serves as the acknowledge. ref_lost clears only when the feedback domain sees the reference again and the acknowledge is high, so the sequencer sees an outage although clk was stopped during it.

The feedback domain is held in reset while pd is set, so no flag is left behind when the ring stops.

## Duty trim

The trim searches the I and Q codes together, bit by bit from the top, starting from 32. Each trial waits 16 reference cycles (160 ns, eight time constants of the detector's 20 ns RC average) before the synchronised comparator is read. A comparator that reports a high share above 50 % clears the trial bit, because a higher code raises the duty. A trim that ends with either code at 0 or 63 sets trim_fail.

## Centring

After lock, the centring code ctr steps by one whenever the vctrl monitor flags an edge, and then waits CENTRE_WAIT reference cycles before the next step. vhigh means that the ring runs slow at that vctrl, so it steps ctr up. vlow steps it down. The code stops at 0 and 63, and it is reset to 32 only by rst_n, because a step of the slow DAC during a band search would move the frequency being counted.

## Clock domains

| Crossing | From | To | Scheme |
|---|---|---|---|
| count gate | clk, falling edge | fb | two flops |
| gate return | fb | clk | two flops |
| count value | fb | clk | read one clk cycle or more after its last change (quasi-static) |
| reference Gray count | clk, falling edge | fb | two flops per bit, one bit changes a cycle |
| ref_lost | fb | clk | two flops, and the copy returns as the acknowledge |
| gap | wide | fb and clk | two flops each, and the clk copy returns as the acknowledge |
| lock | clk | fb | two flops, as the catcher's enable |
| wide | wide pulse | clk | catcher flop cleared from clk, two flops |
| vlow, vhigh, dutyi, dutyq | analog levels | clk | two flops |
| rst_n | pad | clk and fb | asynchronous assertion, synchronised release |

clk, fb and wide are asynchronous to each other. The flow (flow/vp_logic.sdc) bounds every crossing by one feedback period with a max delay and no hold check, which also bounds the Gray count and the count value. The feedback domain must meet timing at 250 MHz. Band 0 at the fast corner reaches 5.91 GHz at the window's end on the extracted ring (vco bench, CI run of commit 4b328d6), which gives 246 MHz after N = 24, close to that target.

## Verification

The unit testbenches run in Icarus Verilog 13 (`iverilog -g2012`) and are run by `python3 -m pytest -q tests/rtl`, which also synthesises the logic with Yosys 0.69 (`read_slang rtl/*.sv --top vp_logic; synth -top vp_logic`) and fails on any latch.

| Testbench | What it drives | Cases |
|---|---|---|
| tests/rtl/tb_bandcal.sv | vp_bandcal against a banded ring, 155 targets from 0.8 to 4 times the reference at band 0 (17 of them out of reach), a dead ring and a restart after it | 156 pass |
| tests/rtl/tb_lockdet.sv | vp_lockdet with a PFD stand-in for wide: in lock, 2 ns phase error, 0.5 % frequency error, loss by a 2 % step and by a dead feedback clock | 5 pass |
| tests/rtl/tb_logic.sv | vp_logic around the idealised loop: reset values, cold start, reference stopped for 5 us, loss of lock, qen and byp changes, a relock in bypass, a reference lost during band search, divide-ratio change, power-down, bypass start, manual mode, centring, out-of-reach and dead rings, lock timeout, ready without lock, band moves with the loop closed | 33 pass |

Synthesis gives 1598 generic cells, 284 of them flip-flops with asynchronous reset, and no latch. These testbenches close no loop around the real-number model and run no place and route, so the loop cases and the timing of the logic are left to the logic bench and the flow. With the fault of tests/faults/logic_lock_wide.patch applied to a copy, tb_lockdet.sv reports lock in the 2 ns phase-error and 0.5 % frequency-error cases and fails both.
