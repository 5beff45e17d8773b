# Whole-deck start at slow and fast

## Start

Every loop deck starts from an operating point whose hard part is fixed before Newton runs. The hard parts are the bandgap core, which has a second solution with no current in it, and the duty detector's comparators, which sit at their switching point when the ring is balanced.

- The bias core is held by .ic at the state that a supply ramp of vp_bias alone reaches (volute.bench.bias_start). The held nodes are the mirror gate, both core nodes, the amplifier and the kick (BIAS_CORE). The rest of vp_bias is solved with its real loads, so nothing jumps when the holds are released at the first time point.
- A deck without the consumer of a bias sink loads that sink with a resistor stand-in (SINK_LOADS in benches/loop.py).
- The whole deck is started in two steps. The operating points of three parts of vp_top are solved first, each with the core held and vctrl forced to its preset: the oscillator part (bias, V-to-I, ring, dividers, converter, counter and buffer), the detector part (bias, V-to-I, ring, buffer and duty detector) and the pump part (bias, phase detector, pump, filter and monitor). Each part gives the nodes of its own blocks. The whole deck then holds every node (about 1200) at those values, so its operating point is solved device by device. At fast Newton converges without gmin stepping. At tt and slow dynamic gmin stepping still runs, and completes, because every node it could move is held.
- vctrl is never taken from a part. The deck's own `.ic` on x1.vctrl keeps the preset exact.

The three part runs take 3 to 8 s of CPU each. The holds are released at the first time point, and the deck then settles from the joined state. A held node costs a row search in every load of the operating point, so holding every node stays affordable only while the operating point needs few iterations (260 at tt). With only the oscillator part held, 650 gmin iterations with 900 held nodes took 190 s.

## Simulator settings

The decks keep `.option rshunt=1e9 klu method=gear reltol=1e-4 gmin=1e-10` from the first transistor loop (doc/notes/loop-bench.md gives the reason for each and the effect of gmin on the static phase error). Self-heating stays on in every device. The .ic holds act only during the operating point.

Every deck with the ring also carries a source with a breakpoint every 6 ps over its first ns (start_clock in benches/loop.py). With 6 ps steps the fast decks stopped in their first 0.25 ns while the ring first reached full swing, and the breakpoints keep the step near 1 ps there (doc/notes/loop-bench.md, attempts 6 to 9). The start bench at tt and slow was run with them and with a copy of the bench that sets START_SPAN to 0 (schematic, band 16, vctrl 0.575 V):

| Figure (start) | tt, 6 ps | tt, breakpoints | slow, 6 ps | slow, breakpoints |
|---|---|---|---|---|
| first feedback edge, ns | 12.43 | 12.02 | 12.37 | 11.88 |
| vce_max, V | 1.3850 (x1.xobuf.xqsib) | 1.3849 (x1.xobuf.xqsqb) | 1.3539 (x1.xobuf.xqsib) | 1.3538 (x1.xobuf.xqsib) |
| lv_max, V | 1.4189 (x1.xpfd.xmfp2) | 1.4189 (x1.xpfd.xmfp2) | 1.3405 (x1.xpfd.xmfp2) | 1.3426 (x1.xpfd.xmfp2) |
| CPU of the slice run, s | 129 | 122 | 107 | 125 |
| run folder (build/runs/) | start_tt_nofix | start_tt2 | start_slow_nofix | start_slow1 |

The device limits move by at most 2 mV. The first feedback edge comes 0.4 to 0.5 ns earlier with the breakpoints, which we read as gear damping, at 6 ps steps, the growth of the ring and the divider latches from their balanced points. That edge only places the check run's reference, 0.2 ns after the edge that the slice found with the same start, so it moves no loop figure. The settle, balance and model runs have no ring and no breakpoints. The loop benches at tt and slow were not rerun with the breakpoints.

## What failed and why

Every run below is a schematic run of the deck at band 16 with vctrl at 0.575 V, unless it names another deck.

| Deck and start | Corner | Result |
|---|---|---|
| whole deck, .nodeset on every vp_bias node from its ramp | slow | operating point fails after dynamic gmin, true gmin and source stepping (singular at x1.ibcp, x1.xbias.dt_e, x1.xduty.gip) |
| the same | fast | operating point fails (singular at the emitter of x1.xbias.xqdt) |
| vp_bias alone with its real loads (hv PMOS diode on ibvi, lv PMOS diodes on the other sinks, an Nx=10 tail on vbn), plain .op | fast | fails. It converges without the kick circuit, or without the power-down level shifter, but not with both |
| the same with the 12 core nodes held | tt, slow, fast | converges, vbn moves by less than 2 uV over 2 ns |
| whole deck, core held | slow, fast | operating point fails, singular in the duty detector and at the ibdt sink |
| whole deck, core held and the detector's comparator outputs held low | fast | fails |
| whole deck, core held, selft=0 on every npn13G2 of vp_duty (diagnosis only) | fast | fails, so the detector's self-heating is not the cause |
| oscillator part, core held, ibcp, ibvm and ibdt open | slow, fast | 'timestep too small' at the first time point, at xqref (slow) and xqcp1 (fast). The open sinks sat at Vce 5 to 7 mV. With the reference's shift resistor shorted the stop moved to xqcp1 at slow |
| the same with the sinks loaded by stand-ins | slow, fast | runs 1 ns |
| whole deck, every node of the oscillator part held | slow, fast | runs 3 ns, but the operating point took 190 s of CPU (650 gmin iterations at 0.3 s each, because every held node costs a row search in each load) and in a second attempt at fast fell into true gmin stepping, stopped after 5 min |
| whole deck, bias nodes and buffer outputs of the oscillator part held (87 nodes) | fast / slow | runs / fails |
| whole deck, every node held from the three parts | slow, fast | the 20 ns slice runs, no gmin stepping at fast |
| oscillator part, core held, reference collector at 0.45 V (Vbc +0.4 V) | fast | 'timestep too small' at xqref 0.19 ns into the run, band 16. The same with selft=0 on xqref, with the hold pulse held low and with 1 ns hold edges, so neither self-heating nor the hold edge is the cause |
| the same, reference shift 730 / 360 / 160 Ohm | fast | stops / operating point fails / runs 3 ns |
| the same, 160 Ohm | slow | operating point fails |
| the same, 160 Ohm, vbn and the helper node also held | slow / fast | runs / stops at xqref 0.25 ns, after the held vbn is released |
| the same, NMOS diode removed, 1.45 kOhm shift (Vbc near -0.2 V) | slow, fast | runs 3 ns |

The devices that stopped runs were all held in saturation: the open sinks, xqref and, in an earlier supply ramp of the whole deck, the detector's level shift. The npn13G2 model has VBIC's quasi-saturation network active (rci, vo, gamm, hrcf) with a very small epi charge (qco = 1e-18), and we read the stops as Newton failing on that network once the internal base-collector junction is forward biased. This is an inference from where the runs stopped, not a test of the model. A reference at the tails' own Vbc was not enough, and only a reference out of saturation ran at both corners. The duty detector's comparators are the second cause. At tt the I comparator sits at its switching point in the whole deck's operating point (oi 0.40 V, hi 0.33 V), where its gain makes the Newton step ill-conditioned, and no hold of its outputs alone rescued the deck. Held inputs from the detector part remove it.

VBIC's note 'The temperature limiting function received NaN' still appears in the part runs, which go through gmin stepping, and no longer in the whole-deck runs at fast, which do not.

## Devices in saturation

Vbc / Vce in volts, from the whole deck's operating point at tt and the oscillator part's at slow and fast, schematic, before the changes in the last column.

| Device | tt | slow | fast | Action |
|---|---|---|---|---|
| x1.xring.xqt0 to xqt3 (ring tails, reference for the rule) | +0.42 / 0.43 | +0.46 / 0.31 | +0.41 / 0.49 | none |
| x1.xbias.xqref (tail reference) | +0.42 / 0.43 | below +0.35 | +0.44 / 0.46 | NMOS diode removed, 1.45 kOhm shift, Vce near 1.06 V (bias_op), Vbc near -0.2 V |
| x1.xobuf.xqdr (trim unit-current copy) | +0.68 / 0.17 | +0.67 / 0.11 | +0.60 / 0.29 | PMOS diode W/L 28 to 280, Vbc +0.26, +0.25, +0.22 V |
| bias sinks with no consumer in a partial deck | | +0.63 / 0.005 | +0.83 / 0.007 | stand-in loads |
| x1.xobuf.xqti, xqtq, xqtoi, xqtoq (buffer tails) | +0.52 to +0.54 / 0.31 to 0.33 | +0.42 to +0.44 / 0.33 to 0.35 | +0.56 to +0.58 / 0.32 to 0.34 | open, see below |
| x1.xbias.xqvi (V-to-I sink) | +0.46 / 0.28 | +0.35 / 0.28 | +0.53 / 0.28 | open, see below |
| x1.xbias.xqdt and the other 5 uA sinks | +0.24 / 0.46 | | | harmless, see below |
| x1.xduty preamplifier pairs | +0.21 to +0.23 / 0.45 | | | harmless, see below |

- The 5 uA sinks and the detector's pairs are in soft saturation (Vbc near +0.2 V at 1.25 to 5 uA). The sinks deliver their currents within 0.3% from 0.3 to 1.2 V (bias_op), and duty_sweep flips within 0.02% of duty at every corner with the pairs as they are, so neither moves a figure.
- The buffer tails take their collector level from the selector pair, whose bases are 1.2 V logic levels, so they sit about 0.1 V deeper than the ring tails. They are tails, not copies, and obuf_tran meets its duty and swing figures with them, but they stay a candidate for the next stop.
- xqvi sits under an hv NMOS cascode whose replica holds its collector at 0.33 V. A larger replica resistor (xrcrep) would lift it by 0.15 V with the ibvi compliance still met. This was not done, so that the loop runs below were made on the same bias block.

## Power-down

With pd high, vp_bias pulls vbn and every sink base to vss, so every npn13G2 tail is off with its base held low, while its collector follows the pair above it towards vcc. benches/pd_vce.py (`signoff sim benches/dev/pd.toml pd --corner C`) ramps both supplies from 0 V in 50 ns with pd high, runs 150 ns more, and prints the worst npn13G2 Vce and sg13_lv terminal voltage at the end of the run (pd_vce_max, pd_lv_max). The deck's plain operating point with pd high does not converge, because most nodes float.

The PDK's only collector-to-emitter rating is the open-base one:

- SG13G2 Process Specification (Rev. 1.2), section 3.1 npn13g2: NPN13G2_BVCEO 1.4 V minimum, 1.6 V target, open base, measured as in Attachment A item A.p (extrapolated from the VCE(IC) characteristic between 0.3 and 0.75 mA/um2 of emitter area). NPN13G2_BVCBO is 3.8 V minimum, 4.8 V target (A.q, emitter open, 0.1 uA).
- The HBT model card (sg13g2_hbt_mod.lib, npn13G2) states a maximum collector-to-emitter voltage of 1.6 V and sets vce_max = 1.6 for the simulator's safe-operating-area check, for every base condition.

A base held low (BVCER, BVCES) lies between BVCEO and BVCBO, but the PDK gives no figure for it. We therefore hold the power-down state to the same bound as operation, 1.5 V. That is under the model card's 1.6 V but above the process minimum of 1.4 V for an open base, and a base held low can only add to that margin.

| Figure (pd_vce.py) | tt | slow | fast |
|---|---|---|---|
| pd_vce_max, V | 1.952 (x1.xobuf.xqtq) | 1.999 (x1.xobuf.xqtq) | 1.962 (x1.xobuf.xqtq) |
| pd_lv_max, V | 1.239 | 1.283 (x1.xtspc.xmga) | 1.325 (x1.xpfd.xmui1) |
| CPU, s | 80 (whole bench) | 79 (whole bench) | 76 (ngspice run) |

Every CML block misses the bound in power-down. At fast the bench lists 16 npn13G2 over 1.5 V in vp_ring (worst 1.957 V), 2 each in vp_div4 and its dummy (1.949 V), 2 in vp_obuf (1.962 V) and 2 in vp_duty (1.702 V). These are the tails, whose collectors follow the pair emitters up to about one small Vbe below vcc once no current flows. The power-down lv figure at fast (1.325 V in vp_pfd) is over 1.3 V as well. The bench takes 76 to 80 s of CPU a corner, over its one-minute aim, and a shorter ramp (20 ns and 80 ns more) did not make it cheaper.

## Runs at the three corners

The start alone is run by `signoff sim benches/dev/start.toml start --corner C`: the bias ramp, the three part runs and the 20 ns slice of the whole deck at band 16 and vctrl 0.575 V, reference held low (schematic).

| Figure (start) | tt | slow | fast |
|---|---|---|---|
| first feedback edge, ns | 12.06 | | 10.72 |
| vce_max, V | 1.385 (x1.xobuf.xqsqb) | | 1.431 (x1.xdiv4.xqfpt) |
| lv_max, V | 1.398 (x1.xtspc.xmff) | | 1.469 (x1.xtspc.xmff) |
| CPU of the slice run, s | 271 | | 273 |

These runs came before the start breakpoints and on earlier circuits (lv_max there was set in vp_tspc, now in the PFD's fb receiver). The present figures at tt and slow are under Simulator settings, and the loop bench's own slice at fast (band 12) is in doc/notes/loop-bench.md. The slow column of this table was run only with the earlier reference (830 Ohm shift behind an NMOS diode) and the three parts replaced by the oscillator part alone. It ran the 20 ns slice (first edge 15.92 ns, vce_max 1.356 V, lv_max 1.297 V).

The bench takes `--band` and `--vctrl` to run the slice at another point, as the loop bench at fast needed (band 12).

At tt the same slice with the earlier start (.nodeset on the bias block) and the earlier circuits gave vce_max 1.387 V and lv_max 1.397 V, so the start does not move the device limits at tt. lv_max is over 1.3 V at every corner in vp_tspc, which is finding T3 and not a start effect.

## Loop bench at slow and fast

`signoff sim signoff/volute.toml loop --corner slow` ran to the end with the present circuits (schematic, 2640 s of CPU in all). The loop locks at slow.

| Figure (loop, slow) | Value | Run |
|---|---|---|
| band, vctrl_preset, V | 3, 0.5511 | preset |
| kvco_over_f, 1/V | 0.2418 | preset |
| pump_code | 5 | |
| rail_band, rail_f_ghz, rail_count_error | 2, 3.829, 0.0042 | preset |
| vce_max, V | 1.354 (x1.xobuf.xqsqb) | slice |
| lv_max, V | 1.307 (x1.xtspc.xmff) | slice |
| locked | 1 | settle and check |
| lock_time_ns | 310 | settle |
| phase_error_ps (signed) | 33.25 (+33.25) | settle |
| sim_span_ns, sim_points | 1305, 72884 | settle |
| spur_dbc, ripple_mv | -69.16, 0.090 | settle |
| check_count_ok, check_correction_ok | 1, 1 | check |
| check_offset_first_ps, check_offset_last_ps | -202.2, 21.85 | check |
| power_mw | 57.64 | check |
| check_span_ns | 109.5 | check |

| Run (slow) | Wall, s | CPU, s |
|---|---|---|
| bias_op | 4 | 2 |
| preset | 1291 | 861 |
| slice (parts 8, 7 and 3) | 298 | 261 |
| settle | 669 | 645 |
| check (parts 8, 6 and 3) | 848 | 836 |

The static phase error (33.3 ps against 25 ps) and lv_max (1.307 V against 1.3 V in vp_tspc) miss their rows at slow, which are findings T1 and T3. The bench prints no step_error_pct, so model_agreement was not measured.

The loop bench at fast was started with the present circuits and stopped in its preset after two points (2.854 GHz in band 16 and 3.712 GHz in band 8, both at 0.575 V), because the whole bench would not have ended before this work closed. The same preset had stopped at band 16 before the reference was taken out of saturation. With the start breakpoints the loop bench at fast ran to the end and locks (doc/notes/loop-bench.md, attempt 9).

## CPU time of the whole deck

The 20 ns slice at tt (band 16, vctrl 0.575 V, reference held low) was timed with ngspice's own counters before and after the changes here, on a machine shared with other runs.

| Slice at tt | Operating point, s | Transient, s | Transient a simulated ns, s |
|---|---|---|---|
| before: .nodeset start, 82 npn13G2 in vp_duty | 13 | about 185 | 9.2 |
| after: held start, 74 npn13G2 in vp_duty, reference out of saturation | 62 | 175.5 | 8.8 |

The earlier run printed no counters, so its operating point is taken from a 0.1 ns run of the same deck (13 s) and its transient is its total CPU (207.7 s) less that and the netlist expansion (about 10 s). The held start costs about 50 s more operating point at tt (260 iterations at 0.24 s, for the row search of every held node in each load), and the three part runs about 15 s. Across a loop bench that is two whole-deck runs, about 2 min a corner.

The transient is 4% cheaper, which is within what a shared machine varies. The level-shift change takes the deck from 239 to 231 npn13G2. Its 64 preamplifier devices were kept: the PDK gives every npn13G2 instance an independent 10% area error whatever its Nx (sg13g2_hbt_mod_mismatch.lib), so merging them into fewer, larger devices would raise the detector's offset by the square root of the merge factor, from about 0.7 mV to 1 mV and more. After the level-shift change duty_sweep at tt still flips at -0.02% of duty (about 0.1 mV of systematic offset). Its mismatch samples were not rerun, so the 0.7 mV standard deviation in doc/notes/duty-detector.md is from the earlier level shift.
