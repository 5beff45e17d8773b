# PFD inputs, balance and the freeze and wide ports

The PFD times the rising edges of ref and fb. Both pins now enter through the same two-stage receiver, and each pin carries the same 10 fF wire estimate in vp_top. The first stage is a 4 um NMOS against a 0.3 um PMOS, so it trips low on a rising edge. The second stage (0.3 um NMOS, 1.5 um PMOS) trips high on the falling first-stage node. The falling edges of both stages are slow, which is harmless because they end within the half period.

## Cause of the edge dependence

The previous receiver was a 0.5/1 um inverter followed by a 1/2 um inverter. An inverter's delay from the input's mid-point grows by about a quarter of the input transition time, because the pull-down current only builds up as the input rises past the threshold. Through the pump, the balance of the PFD therefore moved by about 0.3 ps for every ps of fb transition time, while the reference edge stayed at 80 ps (10 to 90 %). A slow fb edge looked late to the PFD and a fast one early.

A Schmitt trigger was not used. Its rising trip point lies above mid-supply, so a slow edge is caught later still. In a trial deck outside the benches (schematic, tt) a Schmitt first stage spread the delays over the three fb drivers further than a plain inverter did. The wide NMOS instead trips near its own threshold, and a slow edge is then caught early by roughly as much as the slower pull-down delays it. In the same trial deck a wider NMOS gained only a few ps more and slowed the counter's edge, because the pin carries the receiver's gate.

## Reference tap

The reference pin also fed the output buffer's two selectors, whose pass gates and 10 fF input nodes loaded ref and not fb. The selectors now take the reference from the PFD's refout port, a three-inverter tap on the first-stage node of the ref receiver. The fb receiver carries the first two tap stages as a dummy, so both first-stage nodes see the same load. The refout net carries the 25 fF wire estimate to the selectors.

## Balance measurement

volute/balance.py measures the zero-charge offset, the fb offset at the pins (fb later than ref is positive) at which the net pump charge of a cycle is zero. It builds one chain for each fb driver:

- ref from a 100 ps edge through 50 Ohm into the ref wire estimate of vp_top,
- fb from a 50 ps edge through 50 Ohm into a copy of the counter's output stage (the devices of vp_tspc whose drain is fb, read from the cells file) and the fb wire estimate,
- vp_pfd and vp_cp as transistors, pump code 5, vctrl held by a source, ibcp from a 10 uA sink and vmid from 0.575 V through 10 kOhm as the bias stand-in.

The PFD starts frozen for 2 ns. A first short run measures each chain's driver delay and moves its fb source so that the sweep starts 50 ps early at the pins. The fb period is 5 ps longer than the reference period, so the offset steps through 21 cycles from −40 to +60 ps after two cycles of settling. The net charge of each cycle is integrated over the period centred on its reference edge, and the zero is interpolated between the two cycles around it.

The run fails when the charge does not cross zero exactly once, or when the charge gain near the zero lies outside half to four times the pump current. The gain comes out at 94 to 105 uA at tt and fast and 171 to 178 uA at slow, against 70 uA of pump current, because the pump's switching transients grow with the pulse width. The balance is read where the pulses nearly match, so the gain does not bias it, but the loop sees this gain for small errors.

The loop bench calls `zero_charge_offset(env, cells, vctrl)` with the preset's vctrl and prints it as balance_ps. With the counter's stage alone (bench balance_counter) the call took 88, 79 and 90 s of ngspice CPU at tt, slow and fast, and read 15.4, 9.8 and 17.2 ps. The same chain in the three-driver runs below read within 0.5 ps of these, which is the measurement's repeatability under different time steps. `python3 volute/balance.py` adds a 2/4 um inverter into the fb wire and the counter's stage into 30 fF in all (benches/dev/pump.toml, bench balance).

## Results

Held vctrl at 0.48 V, pump code 5, schematic. Before is vp_pfd and vp_top as of commit d6fdda0, after is this design. Runs are `signoff sim benches/dev/pump.toml balance --corner C`.

| Corner | fb driver | Before (ps) | After (ps) |
|---|---|---|---|
| tt | counter stage, 10 fF | 15.8 | 15.3 |
| tt | 2/4 um inverter, 10 fF | 33.6 | 25.8 |
| tt | counter stage, 30 fF | −16.2 | 10.6 |
| slow | counter stage, 10 fF | 4.8 | 10.2 |
| slow | 2/4 um inverter, 10 fF | 30.5 | 25.6 |
| slow | counter stage, 30 fF | −40.1 | 4.3 |
| fast | counter stage, 10 fF | 23.4 | 17.1 |
| fast | 2/4 um inverter, 10 fF | 35.7 | 24.7 |
| fast | counter stage, 30 fF | 2.9 | 14.9 |

The spread over the three drivers fell from 49.7 to 15.1 ps at tt, from 70.6 to 21.4 ps at slow and from 32.9 to 9.8 ps at fast. Each run of three chains took 300 to 325 s of CPU.

The pump's mismatch at the same vctrl, code 5 (`signoff sim benches/dev/pump.toml cp_currents`), is small against these offsets.

| Corner | UP (uA) | DN (uA) | Mismatch (%) |
|---|---|---|---|
| tt | 69.76 | 70.46 | −1.0 |
| slow | 69.43 | 69.16 | 0.4 |
| fast | 70.19 | 72.06 | −2.6 |

## Freeze and wide

freeze and hold are combined by a NOR into the PFD's reset, so either holds UP and DN low and the pump steers both currents into its dummy node. Only hold reaches the pump's switch to vmid, so vctrl stays on the filter while freeze is high.

wide follows a ramp node that a 0.6 um NMOS discharges through 28 kOhm of rppd into a 24 fF cap_cmim while UP or DN is asserted, and a PMOS restores it as soon as both end. A resistor sets the ramp because a starved NMOS varied by 3 to 1 between the slow and fast corners. benches/pfd_pump.sp holds a sixth PFD that stays frozen until 41 ns and then sees fb 2 ns late.

WIDE_TABLE

## Open

- The balance still moves by 10 to 21 ps over the three fb drivers, against a few ps. The residue is the fast 2/4 um edge, which the receiver catches about 10 ps earlier than the other two at every corner.
- With the counter's stage the balance is 10 to 17 ps, fb late. The pump's UP switch is a PMOS whose source sits near vctrl, so it turns on later in its gate edge than the NMOS DN switch does. Matching the two switch thresholds in vp_cp is the next lever.
- The charge gain above the pump current is not yet explained by circuit and needs a look at the mirrors' gate nodes during a pulse.
