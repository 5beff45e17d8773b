# Whole-deck start at slow and fast

## Start

Every loop deck starts from an operating point whose hard part is fixed before Newton runs. The hard parts are the bandgap core, which has a second solution with no current in it, and the duty detector's comparators, which sit at their switching point when the ring is balanced.

- The bias core is held by .ic at the state that a supply ramp of vp_bias alone reaches (volute.bench.bias_start). The held nodes are the mirror gate, both core nodes, the amplifier and the kick (BIAS_CORE). The rest of vp_bias is solved with its real loads, so nothing jumps when the holds are released at the first time point.
- A deck without the consumer of a bias sink loads that sink with a resistor stand-in (SINK_LOADS in benches/loop.py).
- The whole deck is started in two steps. The operating points of three parts of vp_top are solved first, each with the core held and vctrl forced to its preset: the oscillator part (bias, V-to-I, ring, dividers, converter, counter and buffer), the detector part (bias, V-to-I, ring, buffer and duty detector) and the pump part (bias, phase detector, pump, filter and monitor). Each part gives the nodes of its own blocks. The whole deck then holds every node (about 1200) at those values, so its operating point is solved device by device, and Newton converges without gmin stepping.
- vctrl is never taken from a part. The deck's own `.ic` on x1.vctrl keeps the preset exact.

The three part runs take 3 to 5 s each. The holds are released at the first time point, and the deck then settles from the joined state.

## Simulator settings

No setting was added. The decks keep `.option rshunt=1e9 klu method=gear reltol=1e-4 gmin=1e-10` from the first transistor loop (doc/notes/loop-bench.md gives the reason for each and the effect of gmin on the static phase error). Self-heating stays on in every device. The .ic holds act only during the operating point.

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

The devices that stopped runs were all held in saturation: the open sinks, xqref and, in the review's supply ramp, the detector's level shift. The duty detector's comparators are the second cause. At tt the I comparator sits at its switching point in the whole deck's operating point (oi 0.40 V, hi 0.33 V), where its gain makes the Newton step ill-conditioned, and no hold of its outputs alone rescued the deck. Held inputs from the detector part remove it.

VBIC's note 'The temperature limiting function received NaN' still appears in the part runs, which go through gmin stepping, and no longer in the whole-deck runs at fast, which do not.

## Devices in saturation

Vbc and Vce at the operating point of the oscillator part (whole deck at tt), schematic, before the changes below.

| Device | tt | slow | fast | Action |
|---|---|---|---|---|
| x1.xring.xqt0 to xqt3 (ring tails, reference for the rule) | +0.42 / 0.43 | +0.46 / 0.31 | +0.41 / 0.49 | none |
| x1.xbias.xqref (tail reference) | +0.42 / 0.43 | below +0.35 | +0.44 / 0.46 | shift 830 to 730 Ohm, 50 mV less deep than before |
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

With pd high, vp_bias pulls vbn and every sink base to vss, so every npn13G2 tail is off with its base held low, while its collector follows the pair above it towards vcc. benches/pd_vce.py ramps both supplies from 0 V in 50 ns with pd high, runs 150 ns more, and prints the worst npn13G2 Vce and sg13_lv terminal voltage at the end of the run (pd_vce_max, pd_lv_max). The deck's plain operating point with pd high does not converge, because most nodes float.

The PDK's only collector-to-emitter rating is the open-base one:

- SG13G2 Process Specification (Rev. 1.2), section 3.1 npn13g2: NPN13G2_BVCEO 1.4 V minimum, 1.6 V target, measured as in Attachment A item A.p (extrapolated from the VCE(IC) characteristic at 0.3 to 0.75 mA/um2 with the base driven). NPN13G2_BVCBO is 3.8 V minimum, 4.8 V target (A.q, emitter open, 0.1 uA).
- The HBT model card (sg13g2_hbt_mod.lib, npn13G2) states a maximum collector-to-emitter voltage of 1.6 V and sets vce_max = 1.6 for the simulator's safe-operating-area check, for every base condition.

A base held low (BVCER, BVCES) lies between BVCEO and BVCBO, but the PDK gives no figure for it. We therefore hold the power-down state to the same bound as operation, 1.5 V, which is under the model card's 1.6 V and leaves the process minimum of 1.4 V as the only margin not covered.

| Figure (pd_vce.py) | tt | slow | fast |
|---|---|---|---|
| pd_vce_max, V | 1.952 (x1.xobuf.xqtq) | 1.999 | |
| pd_lv_max, V | 1.239 | 1.283 | |
