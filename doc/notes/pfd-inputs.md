# PFD inputs, balance and the freeze and wide ports

The PFD times the rising edges of ref and fb. Both pins now enter through the same two-stage receiver, and each pin carries the same 10 fF wire estimate in vp_top. The first stage is a 6 um NMOS against a 0.3 um PMOS, so it trips low on a rising edge. The second stage (0.3 um NMOS, 2 um PMOS) trips high on the falling first-stage node. The falling edges of both stages are slow, which is harmless because they end within the half period.

## Cause of the edge dependence

The previous receiver was a 0.5/1 um inverter followed by a 1/2 um inverter. An inverter's delay from the input's mid-point grows by about a quarter of the input transition time, because the pull-down current only builds up as the input rises past the threshold. Through the pump, the balance of the PFD therefore moved by about 0.3 ps for every ps of fb transition time, while the reference edge stayed at 80 ps (10 to 90 %). A slow fb edge looked late to the PFD and a fast one early.

A Schmitt trigger was not used. Its rising trip point lies above mid-supply, so a slow edge is caught later still. In a trial deck outside the benches (schematic, tt) a Schmitt first stage spread the delays over the three fb drivers further than a plain inverter did. The wide NMOS instead trips near its own threshold, and a slow edge is then caught early by roughly as much as the slower pull-down delays it. A first cut with a 4 um NMOS and a 1.5 um second-stage PMOS is in the results below. Going from 4 to 6 um cut the spread by about a third. In the trial deck a still wider NMOS gained only a few ps more and slowed the counter's edge further, because the pin carries the receiver's gate.

## Reference tap

The reference pin also fed the output buffer's two selectors, whose pass gates and 10 fF input nodes loaded ref and not fb. The selectors now take the reference from the PFD's refout port, a three-inverter tap on the first-stage node of the ref receiver. The fb receiver carries the first two tap stages as a dummy, so both first-stage nodes see the same load. The refout net carries the 25 fF wire estimate to the selectors.

## Balance measurement

volute/balance.py measures the zero-charge offset, the fb offset at the pins (fb later than ref is positive) at which the net pump charge of a cycle is zero. It builds one chain for each fb driver:

- ref from a 100 ps edge through 50 Ohm into the ref wire estimate of vp_top,
- fb from a 50 ps edge through 50 Ohm into a copy of the counter's output stage (the devices of vp_tspc whose drain is fb, read from the cells file) and the fb wire estimate,
- vp_pfd and vp_cp as transistors, pump code 5, vctrl held by a source, ibcp from a 10 uA sink and vmid from 0.575 V through 10 kOhm as the bias stand-in.

The PFD starts frozen for 2 ns. A first short run measures each chain's driver delay and moves its fb source so that the sweep starts 50 ps early at the pins. The fb period is 5 ps longer than the reference period, so the offset steps through 21 cycles from −40 to +60 ps after two cycles of settling. The net charge of each cycle is integrated over the period centred on its reference edge, and the zero is interpolated between the two cycles around it.

The run fails when the charge does not cross zero exactly once, or when the charge gain near the zero lies outside half to four times the pump current. The gain comes out at 93 to 107 uA at tt and fast and 174 to 178 uA at slow, against 70 uA of pump current (see Open). The balance is read where the pulses nearly match, so the gain does not bias it, but the loop sees this gain for small errors.

The loop bench calls `zero_charge_offset(env, cells, vctrl)` with the preset's vctrl and prints it as balance_ps. `counter_stage(cells_text)` returns the copy of the counter's output stage, with its input, output and supply nets as fields, for the settle run's fb. With the counter's stage alone (bench balance_counter) the call took 85, 86 and 90 s of ngspice CPU at tt, slow and fast (87 to 92 s with Python), and read 12.7, 8.1 and 15.4 ps. The same chain in the three-driver runs below read within 0.5 ps of these, which is the measurement's repeatability under different time steps. `python3 volute/balance.py` adds a 2/4 um inverter into the fb wire and the counter's stage into 30 fF in all (benches/dev/pump.toml, bench balance).

## Results

Held vctrl at 0.48 V, pump code 5, schematic. Before is vp_pfd and vp_top as of commit d6fdda0. The first cut had a 4 um first stage and a 1.5 um second-stage PMOS, and the final receiver has 6 um and 2 um. Runs are `signoff sim benches/dev/pump.toml balance --corner C`.

| Corner | fb driver | Before (ps) | First cut (ps) | Final (ps) |
|---|---|---|---|---|
| tt | counter stage, 10 fF | 15.8 | 15.3 | 12.9 |
| tt | 2/4 um inverter, 10 fF | 33.6 | 25.8 | 23.5 |
| tt | counter stage, 30 fF | −16.2 | 10.6 | 13.5 |
| slow | counter stage, 10 fF | 4.8 | 10.2 | 8.2 |
| slow | 2/4 um inverter, 10 fF | 30.5 | 25.6 | 22.9 |
| slow | counter stage, 30 fF | −40.1 | 4.3 | 9.6 |
| fast | counter stage, 10 fF | 23.4 | 17.1 | 15.7 |
| fast | 2/4 um inverter, 10 fF | 35.7 | 24.7 | 22.4 |
| fast | counter stage, 30 fF | 2.9 | 14.9 | 16.8 |

The spread over the three drivers went from 49.7 ps before to 15.1 and then 10.5 ps at tt, from 70.6 to 21.4 and 14.7 ps at slow, and from 32.9 to 9.8 and 6.8 ps at fast. Each run of three chains took 300 to 325 s of CPU.

The pump's mismatch at the same vctrl, code 5 (`signoff sim benches/dev/pump.toml cp_currents`), is small against these offsets.

| Corner | UP (uA) | DN (uA) | Mismatch (%) |
|---|---|---|---|
| tt | 69.76 | 70.46 | −1.0 |
| slow | 69.43 | 69.16 | 0.4 |
| fast | 70.19 | 72.06 | −2.6 |

## Freeze and wide

freeze and hold are combined by a NOR into the PFD's reset, so either holds UP and DN low and the pump steers both currents into its dummy node. Only hold reaches the pump's switch to vmid, so vctrl stays on the filter while freeze is high.

wide follows a ramp node that a 0.6 um NMOS discharges through 28 kOhm of rppd into a 24 fF cap_cmim while UP or DN is asserted, and a PMOS restores it as soon as both end. A resistor sets the ramp because a starved NMOS varied by 3 to 1 between the slow and fast corners.

benches/pfd_pump.sp holds a sixth PFD that stays frozen until 39 ns and then sees fb 2 ns late, so every UP pulse lasts about 2.2 ns. Its release must precede a reference edge, because a PFD released just after one takes the next fb edge first and reads fb 8 ns early. At tt the whole deck ran past the default 30 minutes on a loaded machine (1432 s of CPU), so the bench now has 60 minutes. The figures below come from the sixth PFD alone, run with ngspice on each corner's header and cells from the final balance runs (about 50 to 58 s of CPU a corner). The first cut gave the same thresholds.

| Corner | UP and DN while frozen | wide after UP rises (ns) | wide after UP falls (ns) |
|---|---|---|---|
| tt | below 1 uV | 0.98 | 0.15 |
| slow | below 1.4 uV | 1.26 | 0.21 |
| fast | below 1.4 uV | 0.74 | 0.10 |

In lock the UP and DN pulses last about 0.2 ns, so wide stays low.

## Open

- The balance still moves by 7 to 15 ps over the three fb drivers, against a few ps. The residue is the fast 2/4 um edge, which the receiver catches 6 to 15 ps earlier than the other two. The counter's own edge and the 30 fF case now agree within 1.5 ps at every corner.
- With the counter's stage the balance is 8 to 16 ps, fb late. A run of the same deck at tt (first-cut receiver) with the PFD outputs and pump nodes saved shows where it goes. At the zero point the fb receiver is 5 ps slower than the ref receiver (its edge is slower), and the PFD core adds no more than 3 ps, yet UP lasts 176 ps against 150 ps for DN. The pump needs the longer UP pulse because its switches see different gate drive. The UP PMOS has its source at 0.67 to 0.74 V and the DN NMOS at 0.37 to 0.44 V while vctrl is 0.48 V, so each conducts over a different part of its gate edge. Matching the switches' on-times in vp_cp is the next lever.
- The charge gain above the pump current is not yet explained by circuit and needs a look at the mirrors' gate nodes during a pulse.
