# Phase detector: inputs, output stage, balance and charge gain

The PFD times the rising edges of ref and fb with two precharge stages (upn and dnn fall on an edge) and a common reset. Both pins enter through the same two-stage receiver, and each pin carries the same 10 fF wire estimate in vp_top. Each precharge output is buffered into two pairs of complementary signals, one undelayed and one delayed, and two final gates per side form the pulses that the pump sees. The NAND drives upb and dnb and the NOR drives up and dn.

## Input receivers

The first stage is a 6 um NMOS against a 0.3 um PMOS, so it trips low on a rising edge. The second stage (0.3 um NMOS, 2 um PMOS behind a 3 um PMOS cascode) trips high on the falling first-stage node. The falling edges of both stages are slow, which is harmless because they end within the half period.

### Cause of the edge dependence

The previous receiver was a 0.5/1 um inverter followed by a 1/2 um inverter. An inverter's delay from the input's mid-point grows by about a quarter of the input transition time, because the pull-down current only builds up as the input rises past the threshold. Through the pump, the balance of the PFD therefore moved by about 0.3 ps for every ps of fb transition time, while the reference edge stayed at 80 ps (10 to 90 %). A slow fb edge looked late to the PFD and a fast one early.

A Schmitt trigger was not used. Its rising trip point lies above mid-supply, so a slow edge is caught later still. In a trial deck outside the benches (schematic, tt) a Schmitt first stage spread the delays over the three fb drivers further than a plain inverter did. The wide NMOS instead trips near its own threshold, and a slow edge is then caught early by roughly as much as the slower pull-down delays it. A first cut with a 4 um NMOS and a 1.5 um second-stage PMOS is in the results below. Going from 4 to 6 um cut the spread by about a third. In the trial deck a still wider NMOS gained only a few ps more and slowed the counter's edge further, because the pin carries the receiver's gate.

### Second-stage cascode

The fast fall of the first-stage node used to kick refd and fbd below ground through the 2 um PMOS's gate-drain capacitance, while only a 0.3 um NMOS held them low. In the balance deck refd reached −0.13 V at tt, so refd to vdd was 1.33 V. The PMOS now pulls up through a cascode with its gate at vss, which takes the kick on its internal node (refe, fbe). The input PMOS stays at 2 um, so that the first-stage node keeps its load, and the 3 um cascode keeps the stack's early trip.

Two other second stages were tried, with the results in the table below.

| Second stage | Counter less 30 fF, tt (ps) | Spread over drivers, tt (ps) | fba in the slice after 0.1 ns, tt (V) |
|---|---|---|---|
| 2 um PMOS, as before | 0.6 | 10.5 | 1.302 |
| 2 um PMOS behind a 3 um cascode (in the design) | 0.6 | 11.3 | 1.304 |
| 3 um behind 3 um (balance with an earlier output stage) | 0.5 | 12.6 | 1.298 |
| 4 um behind 4 um | 1.7 | 14.9 | 1.292 |

The first stage's overshoot rises with the ratio of the NMOS's gate-drain capacitance to the load on fba, so every variant that lowers it loads fba and moves the balance over drivers. The design keeps the 2 um input behind a 3 um cascode, which holds the spread over drivers near its former value. The 4 um input leaves fba 8 mV under the limit in the slice at tt, but widens the spread to 14.9 ps, and it was not carried into the loop runs of the CI below. A cascode on the first stage (a 6 or 8 um input below a 2 to 18 um cascode) took fba down to 1.21 V, but moved the 30 fF case by 2 to 14 ps against the counter's stage, and its own internal node fell to −0.12 V on the falling input edge.

## Reference tap

The reference pin also fed the output buffer's two selectors, whose pass gates and 10 fF input nodes loaded ref and not fb. The selectors now take the reference from the PFD's refout port, a three-inverter tap on the first-stage node of the ref receiver. The fb receiver carries the same three tap stages as a dummy, so both first-stage nodes and both second tap nodes see the same load. The refout net carries the 25 fF wire estimate to the selectors.

## Output stage

For each side, upa follows the precharge output. A transmission gate and an inverter split it into an undelayed pair (upt high, upl low), and two skewed inverters with a 2.2 um cap_cmim (about 8 fF) delay it into a second pair (upv high, upj low). Each pair has a weak latch and drives two inverters:

| Signal | Sense | Drives |
|---|---|---|
| upc | low during the pulse, undelayed | NOR, output side |
| upg | high during the pulse, undelayed | NAND, output side |
| upw | low during the pulse, delayed | NOR, rail side |
| upd | high during the pulse, delayed | NAND, rail side |

The pump's pulse therefore starts when the delayed pair arrives and ends when the undelayed pair leaves. Every node before the final gates has settled long before the pulse ends, so only the final gates and the pump need to settle within the pulse itself. The delay chain is quick on the leading edge and slow on the trailing one, so the delayed pair still holds its stack devices firmly while the outputs fall. A holder on each stack node (xmui5, xmuo5) ties it to a rail while the output-side device is off, so a falling gate cannot kick it past the rail.

The reset stacks and the pulse width detector now take the buffered pulses upl and dnl instead of upn and dnn. Their gate kicks on the precharge nodes made the start of each pulse depend on the other pulse, which added a few % to the charge gain in the trial decks.

The pulse at the pump lasts about 200 ps at tt, 250 to 260 ps at slow and 170 ps at fast (table below), against 120 to 200 ps in the plan. We kept it above the plan's limit at slow, because a shorter pulse leaves the pump's internal nodes unsettled (see Charge gain).

## Balance measurement

volute/balance.py measures the zero-charge offset, the fb offset at the pins (fb later than ref is positive) at which the net pump charge of a cycle is zero. It builds one chain for each fb driver:

- ref from a 100 ps edge through 50 Ohm into the ref wire estimate of vp_top,
- fb from a 50 ps edge through 50 Ohm into a copy of the counter's output stage (the devices of vp_tspc whose drain is fb, read from the cells file) and the fb wire estimate,
- vp_pfd and vp_cp as transistors, pump code 5, vctrl held by a source, ibcp from a 10 uA sink and vmid from 0.575 V through 10 kOhm as the bias stand-in.

The PFD starts frozen for 2 ns. A first short run measures each chain's driver delay and moves its fb source so that the sweep starts 70 ps early at the pins. The fb period is 5 ps longer than the reference period, so the offset steps through 21 cycles from −60 to +40 ps after two cycles of settling. The net charge of each cycle is integrated over the period centred on its reference edge, and the zero is interpolated between the two cycles around it.

The run fails when the charge does not cross zero exactly once, or when the charge gain near the zero lies outside half to four times the pump current. The balance bench also prints the widths of the pump's UP pulse (upb low) and DN pulse (dn high) at the zero, and the worst sg13_lv terminal voltage of every PFD and pump in the deck (lv_max). Bench balance_locked holds vctrl at the corner's lock point from the loop runs (0.71 V at tt, 0.73 V at slow, 0.55 V at fast).

The loop bench calls `zero_charge_offset(env, cells, vctrl)` with the preset's vctrl and prints it as balance_ps. `counter_stage(cells_text)` returns the copy of the counter's output stage, with its input, output and supply nets as fields, for the settle run's fb. `python3 volute/balance.py` adds a 2/4 um inverter into the fb wire and the counter's stage into 30 fF in all (benches/dev/pump.toml, bench balance).

## Results

Schematic, pump code 5, commit 6104f0c, whose second receiver stage was 4 um behind a 4 um cascode (the design now has 2 um behind 3 um). Runs are `signoff sim benches/dev/pump.toml BENCH --corner C` with `--out build/runs/balc_C` (balance_counter), `build/runs/ball_C` (balance_locked) and `build/runs/bal3_C` (balance).

| Corner | vctrl (V) | Bench | Balance (ps) | Gain (uA) | UP, DN width (ps) | lv_max (V) |
|---|---|---|---|---|---|---|
| tt | 0.48 | balance_counter | −18.3 | 73.8 | 199, 198 | 1.305 |
| slow | 0.48 | balance_counter | −36.0 | 73.9 | 250, 261 | 1.244 |
| fast | 0.48 | balance_counter | −5.9 | 77.9 | 168, 167 | 1.369 |
| tt | 0.71 | balance_locked | 6.0 | 75.6 | 211, 185 | 1.305 |
| slow | 0.73 | balance_locked | −7.7 | 75.2 | 263, 244 | 1.244 |
| fast | 0.55 | balance_locked | 0.5 | 79.0 | 171, 164 | 1.369 |

The gain lies 5 to 13 % above 70 uA at every corner and both points. Every lv_max here is set by fba (see Device limits). From 0.48 V to the lock point the balance moves by 24 ps at tt and 28 ps at slow, mainly because the pump's switch thresholds follow vctrl and partly through the pump's mismatch. At the lock points it lies within 8 ps.

Balance over fb drivers at 0.48 V (bench balance). Before is vp_pfd and vp_top as of commit d6fdda0. The first cut had a 4 um first stage and a 1.5 um second-stage PMOS, the receiver of commit f1a0f08 had 6 um and 2 um, and the last column is commit 6104f0c.

| Corner | fb driver | Before (ps) | First cut (ps) | f1a0f08 (ps) | 6104f0c (ps) |
|---|---|---|---|---|---|
| tt | counter stage, 10 fF | 15.8 | 15.3 | 12.9 | −18.5 |
| tt | 2/4 um inverter, 10 fF | 33.6 | 25.8 | 23.5 | −5.2 |
| tt | counter stage, 30 fF | −16.2 | 10.6 | 13.5 | −20.2 |
| slow | counter stage, 10 fF | 4.8 | 10.2 | 8.2 | −36.0 |
| slow | 2/4 um inverter, 10 fF | 30.5 | 25.6 | 22.9 | −18.1 |
| slow | counter stage, 30 fF | −40.1 | 4.3 | 9.6 | −37.9 |
| fast | counter stage, 10 fF | 23.4 | 17.1 | 15.7 | −6.2 |
| fast | 2/4 um inverter, 10 fF | 35.7 | 24.7 | 22.4 | 2.2 |
| fast | counter stage, 30 fF | 2.9 | 14.9 | 16.8 | −6.7 |

The spread over the three drivers is 14.9, 19.7 and 8.9 ps at tt, slow and fast (10.5, 14.7 and 6.8 ps with commit f1a0f08), and the counter's stage and the 30 fF case agree within 1.9 ps. Each run of three chains took 183 to 226 s of CPU, and a run of the counter's chain 43 to 48 s. The whole offset moved by 22 to 44 ps from commit f1a0f08, because the sharp pump gate edges removed the longer UP pulse that the old outputs needed (see Charge gain).

The pump's mismatch at the same vctrl, code 5 (`signoff sim benches/dev/pump.toml cp_currents`, commit f1a0f08, vp_cp unchanged since), is small against these offsets.

| Corner | UP (uA) | DN (uA) | Mismatch (%) |
|---|---|---|---|
| tt | 69.76 | 70.46 | −1.0 |
| slow | 69.43 | 69.16 | 0.4 |
| fast | 70.19 | 72.06 | −2.6 |

### Loop bench

The CI run of commit e58d0d5 (`.ci/run`, schematic, the receiver of the design), with the loop bench's figures before the rework from doc/notes/loop-bench.md (CI run of commit 7ead8f9 for tt and slow, run fast6 for fast).

| Figure | tt before | tt now | slow before | slow now | fast before | fast now |
|---|---|---|---|---|---|---|
| step_error_pct | 10.2 | 1.9 | 36.4 | 1.2 | 4.7 | 2.2 |
| phase_error_ps (signed) | +16.7 | +2.8 | +8.5 | −3.2 | +17.4 | −3.9 |
| balance_ps | 16.7 | 5.9 | 8.8 | −5.2 | 18.9 | −0.5 |
| lock_time_ns | 510 | 640 | 410 | 650 | 480 | 480 |
| spur_dbc | −70.0 | −65.9 | −68.9 | −64.1 | −71.0 | −67.9 |

The transistor loop now follows the model, which assumes the nominal charge gain, and it takes longer to lock. A run at slow on commit 6104f0c (`--out build/runs/loop_slow1`, the 4 um receiver and the former slice) gave 1.32 %, −4.97 ps, −7.11 ps, 650 ns and −64.4 dBc, close to the CI figures.

## Charge gain

Before the rework, the charge per ps of offset near the zero was 106.5, 177.5 and 96.9 uA at tt, slow and fast (bench balance_counter, commit f1a0f08, `--out build/runs/base_C`), against 70 uA of pump current. We saved the PFD's internal nodes and the currents of the pump's four switches in the balance deck of each corner (our own decks under build/, schematic, vctrl 0.48 V, counter chain).

| Corner | Logic pulses, UP less DN, per ps of offset | Pump gate pulses, UP less DN, per ps | Charge per ps of gate width, UP and DN (uA) |
|---|---|---|---|
| tt | 1.00 | 1.33 | 84, 76 |
| slow | 1.02 | 1.72 | 120, 87 |

The precharge stages and the reset were right. The widths of upn and dnn differed by the offset itself. The excess came from two places:

- The old output drivers shortened the pulse to about 165 ps at tt with a NAND of upa and its delayed copy, and then passed it through four slow stages. Each stage's node was still settling when the pulse ended, so a longer pulse ended later by more than its length. With a 2 ps step limit at tt, the trailing edge of UP moved by 0.605 ps per ps of offset at upn and by 0.722 at the pump's gate, and that of DN by 0.596 and 0.441. Most of it came from upk, the node that drives the transmission gate, the latch and the complementary inverter (0.621 to 0.716 for UP, 0.587 to 0.479 for DN).
- The pump itself. After a switch turns on, the source's node pu settles through the PMOS switch, which has little overdrive at low vctrl, and the current stays above 70 uA for 100 to 200 ps. With ideal 20 ps gate edges the pump alone gave 69 to 75 uA per ps of width above 75 ps, and with 80 ps edges UP gave 81 uA at 100 to 125 ps and 75 uA at 175 ps (own deck, tt, 0.48 V).

The new output stage takes both out of the pulse. The pulse is formed by the final gates alone, every stage before them has a whole logic pulse to settle, and the gate edges at the pump take 30 to 75 ps (10 to 90 %) over the corners, about 45 ps at tt. The gain now lies within 13 % of the pump current at every corner and both vctrl points (Results). Shorter pulses raise it again, as the pump's nodes have less time to settle. At fast, a 150 ps pulse gave 81 uA in a trial deck.

The bench integrates with a 20 ps step limit. With a 2 ps limit the old stage gave 101.5 uA at tt against 106.5 uA from the bench, so the bench's figures carry a few % of time-step error.

## Receiver overshoot in the loop slice

The loop bench's slice reported 1.42 V at tt and 1.34 V at slow on x1.xpfd.xmfp2. Saving the receiver's nodes in a rerun of the start bench's slice (`signoff sim benches/dev/start.toml start --corner tt`, commit f1a0f08, rerun from its run folder) shows that the peak comes at 4.4 ps. The pump part of the whole deck's start state ties fb low through 10 kOhm, while the divider part starts fb high, so fba starts at 1.2 V with fb at 1.2 V. fba falls within 4 ps and kicks fbd to −0.22 V through the second stage's PMOS (vdd to fbd 1.42 V). The real fb edge at 2.3 ns gave fba 1.302 V and fbd −0.055 V.

The second-stage cascode shields fbd from such a step. With it (start bench at tt, `--out build/runs/start_tt1`, commit 6104f0c) the slice's worst figure is 1.330 V on x1.xpfd.xmsp1 at 4.3 ps, where the same step kicks fbt1, the first node of the fb tap's dummy, to −0.13 V. A rerun of that slice with every PFD node saved puts the worst PFD pair after the first 0.1 ns at fba to vss, 1.292 V, on the real fb edge at 12.4 ns. The pump part of the start state now holds fb at the level that the divider part starts it from (part_state in benches/loop.py), which removed the step: the check run at tt went from 1.34 V on x1.xpfd.xmsp1 to 1.318 V on the reference edge (build/runs/loop-tt-fb, schematic ring).

## Power-down

With pd high, xmui1 saw 1.325 V at fast (`signoff sim signoff/volute.toml pd --corner fast`, commit f1a0f08, `--out build/runs/pd_fast0`). The pair was upm to upq. During the supply ramp the PFD came up with UP set. When the reset cleared it near 25 ns, upa and then upd fell, and upq, the node between the NAND's two NMOS, was left floating at 0 V and kicked to −0.074 V by the falling upd. The same happens after every pulse in normal operation. At −40 °C nothing pulled it back (−0.065 V at 200 ns) while upm sat at vdd.

The new NAND has the undelayed input next to the output and the delayed one at the rail, and xmui5 ties upq to vss whenever the upper device is off. The same bench now gives pd_lv_max = 1.261 V at fast, set by the output buffer at vdd (commit 6104f0c, `--out build/runs/pd_fast1`).

## Device limits

The balance deck with every pair of the PFD and pump printed (own decks, schematic, 0.48 V, commit f1a0f08) showed pairs above 1.3 V in normal operation that the loop slice does not reach, because the slice holds ref low:

| Pair | tt (V) | fast (V) | Cause |
|---|---|---|---|
| act to wa, xmwa3 | 1.48 | 1.54 | wa floats between two off NMOS when UP starts first, and dnn kicks it to −0.29 V |
| upm to upq, xmui1 | 1.34 | 1.42 | upq floats after each pulse and upd kicks it below ground |
| pc to pa and pb, xmka2, xmkb2 | 1.33 | 1.41 | pa and pb float above vdd between pulses |
| refd to vdd, xmrp2 | 1.33 | 1.37 | second-stage undershoot |
| fba to vss, xmfn1 | 1.32 | 1.38 | first-stage overshoot |

The width detector's NAND now takes upl and dnl with a holder on wa (xmwa5), pa and pb have holders (xmka3, xmkb3), the NAND and NOR stacks hold their nodes as described above, and the receivers have the second-stage cascode. lv_max of the balance bench is now 1.305, 1.244 and 1.369 V at tt, slow and fast, set by fba in every case.

## Balance over vctrl and the ref-side load

On the extracted ring the band search ends on other bands, and the loop bench at slow locked at vctrl = 0.50 V with a static phase error of 25.7 ps, over the 25 ps limit (`signoff sim signoff/volute.toml loop --corner slow`, build/runs/loop-ext-slow, extracted ring before the band lines were redrawn, pump code 4). Its balance_ps was −28.7 ps. The balance deck at slow (balance.py with `--vctrl V --code C`, a development configuration under build/dev, schematic PFD and pump) shows that the pump code does not move it (−28.6 ps with code 4 and −28.8 ps with code 5 at 0.53 V) and vctrl does (−4.6 ps at 0.73 V), as found before: the pump's switch thresholds follow vctrl, so the balance moves by about 110 ps/V at every corner. The lock points of the schematic ring (0.71, 0.73 and 0.55 V) had hidden the low end at slow.

The zero of the balance lies near 0.65 V at tt, near 0.80 V at slow and near 0.54 V at fast, so the corners disagree by about 30 ps at mid-window. A capacitor on the ref receiver's first stage (refa) delays the ref edge, by more at slow than at fast, and shifts every balance positive. Balance in ps, counter driver, pump code 4:

| Load on refa | Corner | 0.48 V | 0.575 V | 0.73 V |
|---|---|---|---|---|
| none | tt | −17.5 | −8.0 | +10.8 |
| none | slow | −33.6 | −24.3 | −4.6 |
| none | fast | −6.2 | +3.3 | +23.3 |
| 12 fF | tt | −6.9 | +2.3 | +21.4 |
| 12 fF | slow | −20.7 | −11.5 | +8.3 |
| 12 fF | fast | +2.9 | +11.9 | +31.9 |
| 20 fF | tt | −2.0 | +7.4 | +26.3 |
| 20 fF | slow | −14.6 | −5.6 | +15.0 |

The 20 fF runs at fast were stopped unfinished. We chose 12 fF (xcra, a 2.83 um cap_cmim), which puts the balance at mid-window within 12 ps at every corner. It also loads refa against the kick of the 6 um NMOS's gate-drain capacitance, which lowered the balance deck's lv_max at slow from 1.260 to 1.250 V, while fba, which carries no such load, still sets it at tt and fast. With the redrawn band lines and the 12 fF load the loop bench at slow locks at 0.61 V with a static phase error of 1.8 ps and balance_ps −4.4 ps (build/runs/loop-c12-slow, extracted ring).

The slope itself is unchanged. Over the monitor window (0.45 to 0.70 V), in which the centring keeps vctrl after lock, the balance runs from about −10 to +18 ps at tt, −24 to +6 ps at slow and −1 to +28 ps at fast, so a lock near the window's top at fast would miss the 25 ps limit. A pump whose switch timing does not follow vctrl (switch gates swung about a level that tracks vctrl) is the lever. It stands in signoff/pending (pfd_vctrl_slope).

## Device limit attempts (loop_lv_max)

The row loop_lv_max (1.3 V over the whole deck's check run) has been worked on three times, each recorded above or in doc/notes/loop-bench.md:

1. Second-stage cascodes and the width of the second-stage PMOS (section Second-stage cascode). They removed refd and fbd's undershoot (1.33 V at tt) and left fba's overshoot (1.292 to 1.304 V at tt in the slice, 1.369 V at fast in the balance deck). A 4 um input behind a 4 um cascode came 8 mV under the limit at tt but widened the balance spread over fb drivers to 14.9 ps, and a first-stage cascode took fba to 1.21 V but moved the balance by 2 to 14 ps and drove its own node to −0.12 V.
2. Holders on every floating stack node (section Device limits), which took the reset path's 1.48 to 1.54 V and the NAND's 1.34 to 1.42 V below the receivers' figures.
3. The start state of the loop bench, in which the pump part now holds fb at the counter's level. The check run at tt went from 1.34 V (x1.xpfd.xmsp1, in the first 5 ps) to 1.318 V (x1.xpfd.xmrn1, refa on the reference edge), build/runs/loop-tt-fb, schematic ring.

What remains is the first stage's overshoot on a sharp input edge, through the gate-drain capacitance of the 6 um NMOS, by 0.06 to 0.11 V above vdd. Before the 12 fF load on refa the check run gave 1.318 V at tt on refa (x1.xpfd.xmrn1) and 1.372 V at fast on fba (build/runs/loop-ext-tt and loop-ext-fast, extracted ring). With it the CI run of commit a76c473 gives 1.306 V at tt on fba (x1.xpfd.xmfn1), 1.237 V at slow and 1.369 V at fast (x1.xpfd.xmdx1), so the load took refa below fba. Every load or cascode on these nodes trades against the balance over fb drivers, whose spread sets the static phase error.

## Freeze and wide

freeze and hold are combined by a NOR into the PFD's reset, so either holds UP and DN low and the pump steers both currents into its dummy node. Only hold reaches the pump's switch to vmid, so vctrl stays on the filter while freeze is high.

wide follows a ramp node that a 0.6 um NMOS discharges through 28 kOhm of rppd into a 24 fF cap_cmim while UP or DN is asserted, and a PMOS restores it as soon as both end. The detector's NAND takes upl and dnl, so it releases 0.1 to 0.2 ns later than with upn and dnn. A resistor sets the ramp because a starved NMOS varied by 3 to 1 between the slow and fast corners.

benches/pfd_pump.sp holds a sixth PFD that stays frozen until 39 ns and then sees fb 2 ns late, so every UP pulse lasts about 2.2 ns. Its release must precede a reference edge, because a PFD released just after one takes the next fb edge first and reads fb 8 ns early. At tt the whole deck ran past the default 30 minutes on a loaded machine (1432 s of CPU), so the bench has 60 minutes. Its terminal-voltage list was regenerated for the new PFD nets. The figures below come from the sixth PFD alone, run with ngspice on the header and cells of each corner's balance_counter run (our own deck under build/six, commit 6104f0c, 141 to 169 s a corner on a loaded machine). The figures of commit f1a0f08 are in brackets.

| Corner | UP and DN while frozen | wide after UP rises (ns) | wide after UP falls (ns) |
|---|---|---|---|
| tt | below 13 uV (below 1 uV) | 1.03 (0.98) | 0.27 (0.15) |
| slow | below 11 uV (below 1.4 uV) | 1.33 (1.26) | 0.38 (0.21) |
| fast | below 16 uV (below 1.4 uV) | 0.78 (0.74) | 0.18 (0.10) |

The largest level while frozen comes at 39.1 ns, as freeze is released. In lock the UP and DN pulses last 0.16 to 0.26 ns, so wide stays low.

## Open

- fba still overshoots to 1.369 V at fast in the balance deck (1.40 V with the 2/4 um inverter), and several nodes go 40 to 100 mV past a rail at fast (refa, pc, the tap nodes, upn and dnn, refd and fbd, act, wa, upa and dna). The loop row loop_lv_max judges them over the check run. A first stage that keeps its balance with a shielded output is the next lever.
- The loop's check run gives 1.306 V at tt and 1.369 V at fast on the receivers' first-stage nodes (CI run of commit a76c473, extracted ring), see Device limit attempts.
- The balance moves by about 110 ps/V with vctrl (see Balance over vctrl and the ref-side load).
- The pulse at the pump is 250 to 260 ps at slow, above the plan's 200 ps.
- The balance still moves by 7 to 20 ps over the three fb drivers. The residue is the fast 2/4 um edge.
