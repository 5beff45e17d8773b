# Real-number model and logic bench

The model in model/ is SystemVerilog with real numbers, run by Icarus (`iverilog -g2012`, timescale 1 ns / 1 fs). vp_model holds the analog loop as equations, vp_pll closes the real vp_logic around it and carries the assertions, and four testbenches use them. Every parameter comes from a parameter file (`+params=FILE`) in the format that volute/loop.py also reads.

## Equations

| Block | Model |
|---|---|
| PFD | tri-state, UP set by the reference edge and DN by the feedback edge; when both are high they clear after pfd_reset; hold, freeze and pd hold both in reset |
| Pump | UP and DN follow the PFD after delay_pfd (transport delay); current I_UP(icp) − I_DN(icp), none at the rail it pushes against or in power-down |
| wide | UP or DN high now and also WIDE_NS (1 ns) earlier |
| Filter | C2 on vctrl, R in series with C1 to ground, integrated exactly for a constant current; hold ties vctrl to vmid and C1 follows through R |
| Ring | f = F_MID(band) · exp(KVCO_OVER_F(band) · (vctrl − vmid)) · (1 + ctr_step · (ctr_f − 32)) · (1 + d(t)), with vctrl limited to the window because the law is fitted only there; zero in power-down |
| Centring DAC | ctr_f follows the code with a 40 us time constant |
| Drift | d(t) is a linear ramp set by a case (the drift record for the temperature case) |
| Divider | feedback rises every N ring cycles and falls halfway, delay_div after the ring edge |
| Monitor | vlow below 0.45 V, vhigh above 0.70 V (the monitor record) |
| Duty detector | duty = 0.5 + offset + 0.16 % · (trim − 32), averaged with a 5 ns RC; Q is static (duty 0) while qen is low; in bypass the trim's edge shift is scaled by f_ref/f_ring |

Between events the filter and the DAC have closed-form solutions, and the ring phase is the Simpson integral of the frequency. Every input change first integrates the state up to its own time. The integrator also wakes at least every 10 ns and exactly at the predicted divider edge, and places that edge by the quadratic phase of a linear frequency ramp. Against 0.5 ns steps the 10 ns step moved no feedback offset of a 2 us step response by more than 9 fs (tb_step, band 7, vctrl 0.48 V), which leaves the comparison with the transistor settle run limited by the transistors, not by the time step.

The reader rejects an unknown key, a missing required record, a band or pump code given twice or missing, a wrong field count and a field that is not a number, and the run stops with a non-zero exit.

## Assertions

Immediate assertions count into `assertion_failures`, and each testbench fails when it is not zero:
- vctrl is a number between 0 V and vdd after every step;
- no pump current flows once hold or freeze has been asserted for longer than delay_pfd;
- ready is never high without lock;
- the band never changes unless hold is asserted (or pd), at the clock edge or the one before.

## Testbenches

| Testbench | Plusargs | Prints |
|---|---|---|
| model/tb_step.sv | `+params +band +vctrl +icp +n +step +stop` | `offset T_REF_S OFFSET_S` for every reference edge, then `done` |
| model/tb_cold.sv | `+params +n` | `cold_lock_us = X` from reset release to lock, or stops with an error after 100 us |
| model/tb_system.sv | `+params +case [+name]` | `case NAME pass` or `case NAME FAIL reason`, and `info` lines |
| model/tb_reset.sv | none | `unknown_outputs = N` |

tb_step places the ring so that its first feedback edge meets the first edge of an unstepped reference, then delays every reference edge by the step. The reset test holds the reset for four clock edges, reads every output (reg_rdata at all eight addresses) in reset and four cycles after release, and counts the output ports with any X or Z bit.

benches/logic.py compiles rtl/ and model/ with iverilog, runs every case with its parameter set and the reset test, and prints `failures`, `cases`, `cal_fail_flagged` and `unknown_outputs`. It exits non-zero when iverilog or vvp is missing, a compile fails, vvp exits non-zero, a case prints no result line, or the reset test or the unreachable case misses its figure line.

## Cases

Every case writes duty offsets of +0.9 % (I) and −0.6 % (Q) into the buffers, so a trimmed code must leave each output within one trim step of 50 %.

| Case | Parameters | What must hold |
|---|---|---|
| start_n24, start_n28, start_n32 | slow and fast | ready within 40 us, lock, ring within 0.1 % of N · f_ref, cal_fail and trim_fail low, trim codes within one step, lock kept for 5 us |
| unreachable | tt, every band at 0.6 of its frequency | cal_fail within 60 us, ready and lock low |
| dead_ring | tt, ring stopped 1.2 us after release | cal_fail within 60 us, no hang |
| ref_stop | tt | 1 us into a 5 us stop: freeze, ref_lost, lock and ready low; vctrl moves less than 5 mV while frozen; after the return ready again with no band search and the same band |
| pump_off | tt, pump off and the ring set 0.5 % fast when the loop closes | neither lock nor ready for 30 us |
| byp_after_cal_fail | tt, as unreachable | byp applied within 3 cycles of the write after cal_fail |
| byp_relock | tt | byp applied at once while locked, a 12 % ring jump relocks (relock bit, ready) with byp never dropped |
| qen_start, byp_start | tt | started with qen = 0 or byp = 1, then qen = 1 and byp = 0 written: the same trim codes as a normal start |
| centring_step | tt, target at the vmid frequency of a band | one code up, feedback offset moved less than 3 ps, lock kept |
| drift_125c | drift set | calibrated cold at the lowest Kvco/f with the target at a band edge, the ring drifted to its 125 C frequency over 200 us: lock never drops and vctrl stays in 0.30 to 0.85 V |
| div_change | tt | ready again at N = 24 after the write |
| power_down | tt | pd asserted, lock and ready low, feedback stopped, ready again at 3.2 GHz after power-up |

### Centring bound
A centring code moves the ring by ctr_step (0.25 %), which is 250 kHz at the feedback input. As a step, the loop (fn about 1.2 MHz at Icp 70 uA, Kvco/f 0.24/V, N = 32, 28.9 pF) would turn it into a phase error of roughly 0.1 rad there, about 160 ps. The 40 us DAC filter turns it into a frequency ramp of at most 6.25 GHz/s at the feedback input, which a type-II loop follows with a phase error of dω/dt / ωn², about 1.1 ps. We bound the move of the feedback offset, measured against its value before the step, at 3 ps. The ring is carried across the 0.70 V threshold by a slow ramp whose own constant offset is taken out by that reference.

### Drift case
The drift and the band table come from two runs of the vco bench at the typical process (schematic):

| Command | f16_mid_ghz | Kvco/f, bands 0, 16, 31 | CPU |
|---|---|---|---|
| `signoff sim signoff/volute.toml vco --corner tt --at temp=-40` | 2.3763 | 0.2337, 0.2451, 0.2466 | 483 s |
| `signoff sim signoff/volute.toml vco --corner tt --at temp=125` | 2.4956 | 0.2435, 0.2574, 0.2594 | 446 s |

The ring runs 5.02 % faster at 125 C than at −40 C at fixed band and vctrl, so the drift record is 0.0502. The set takes the band table of the −40 C run and gives every band the lowest Kvco/f measured in these runs (0.2337). The target is placed between two bands, nearer the faster one, so the search leaves vctrl below vmid, the side to which a ring that speeds up pushes it.
