# Device limits at the supply split

## Status

The fix below was built and measured on the quadrature, power-down and vco benches, and then taken back out of analog/, so the committed vp_div4, vp_obuf and vp_duty are those that the cause section describes. With the fix and the bias block's mirror filter (doc/notes/jitter.md, Attempt 1) in the deck, the loop bench's check run at fast acted on a short first counter period and did not lock (`signoff sim signoff/volute.toml loop --corner fast --samples 0 --out build/runs/fin_loop_fast`), while the bias filter alone locked there. A run of the loop with the fix alone was not made in the time left, so the fix stays out, the case stands in signoff/pending (supply_split), and the rows quad_vce_split and quad_lv_split come with the fix. The sizes below are ready to be applied again.

vcc (2.5 V ± 5 %) and vdd (1.2 V ± 5 %) move independently, and the npn13G2 and sg13_lv limits must hold at every pairing of the two with any temperature. The named corners pair high vcc with high vdd and low vcc with low vdd, so none of them reaches the largest vcc − vdd. The worst point for a CML stack whose steering or cascode base sits at vdd is vcc 2.625 V, vdd 1.14 V and 125 °C, where vcc − vdd is 1.485 V and every Vbe is at its smallest. We call it the split. The quadrature bench reaches it with

    signoff sim signoff/volute.toml quad --corner fast --at temp=125 --at vdd=1.14 --samples 0 --out build/runs/NAME

The figures below are from the quadrature bench with the extracted ring and every other block as a schematic. The bench prints only the worst device of a run, so the other devices come from a copy of one run's deck that prints every npn13G2 and sg13_lv device (build/runs/sp_tools/survey.py, kept beside its runs and not part of the project).

## Cause

| Block | Devices | What sets Vce | Vce at the split |
|---|---|---|---|
| vp_obuf | xqsib, xqsqb (idle steering, pair B) | emitter a Vbe below vdd, collector a small Vbe below the pair's bases, so vcc − vdd plus the Vbe difference between the active steering device and the idle pair at its bleed current | 1.587 V |
| vp_obuf | xqsia, xqsqa (active steering) | vcc − vdd less the pair's Vbe plus its own | 1.438 V |
| vp_div4 | xqfpt, xqfnt (follower sinks, also in xdummy) | a Vbe below the first-stage slave collectors, less the series rppd, which was 500 Ohm (0.25 V) where its comment asked for 0.5 V | 1.555 V |
| vp_duty | xqci, xqcq (preamplifier cascodes, base at vdd) | vcc − vdd less the ripple's mean below vcc, plus the Vbe difference between the cascode at 40 uA and the pair at 2.5 uA a device | 1.471 V |
| vp_duty | xqfip to xqfqn (level-shift followers) | vcc less the preamplifier's collector plus a Vbe, largest with the preamplifier fully switched and cold | 1.521 V at fast (−40 °C) |

The split figures are from the final run of build/runs/sp_before_split (codes 32 and 32), and the followers' figure is the fast corner's vce_max over every run of build/runs/sp_before_fast. Both runs were made in the work tree with vp_vi and vp_bias as they stood then. The driver cascodes xqei and xqeq, also based at vdd, reached 1.32 V in that run and 1.35 V at codes 24 and 24.

The level-shift followers show up at the fast corner. Each run of the trim search starts from its own operating point, in which the ring is still and the trim offset switches the buffer fully. The averaging nodes of vp_duty therefore start 0.25 V apart, the preamplifier is fully switched, and its load drops 0.63 V. A stopped ring, a start-up or a code far from the right one does the same in the product.

## Fix

- **vp_div4.** The follower sinks' series rppd is now 1 kOhm (w = 1 um, l = 3.6 um), which drops the 0.5 V its comment gives. The clock levels of the second stage do not move.
- **vp_obuf.** Each selector pair now reaches its steering device through an Nx=1 cascode whose base is at 0.72 vcc (vcs, a new tap of the cascode divider between vcas and vcg). The steering device then sees 0.72 vcc less vdd, about 0.45 to 0.75 V over the supply ranges, and the cascode takes the remaining 0.28 vcc less the input level. The 50 kOhm bleed now sits across the steering device alone, so about 20 uA flows through the idle pair and its cascode and holds their nodes.
- **vp_duty.** The preamplifier cascodes take their bases from an rppd divider at 0.55 vcc (100 and 122 kOhm, 12 uA), so the tail drain sits a Vbe below 0.55 vcc and the cascode's Vce follows vcc alone. The two followers of each level shift take their collector current through one shared 11 kOhm rppd. Their summed current barely changes when the preamplifier switches, so the drop stays near 0.15 V cold and 0.3 V hot on both sides (hand estimates).

Both vp_obuf and vp_duty stay in the same supplies and draw nothing extra from vdd. vp_duty gains 12 uA from vcc (0.03 mW). The cascode bases draw about 3 uA from the divider of vp_obuf.

Other forms were set aside:

- A diode in series with each steering device would drop a full Vbe in both states. By hand, that leaves the active steering device about 0.15 V at vcc 2.375 V, vdd 1.26 V and −40 °C, so it was not simulated.
- The selector cascodes first took vcas (0.8 vcc), which by hand leaves their base-collector junction forward biased by about 0.45 V at fast. The quadrature bench passed with it (build/runs/sp_a2_C), but 0.72 vcc gives the cascode the same Vce margin as the steering device.
- An 8 by 8 um cap_cmim on the cascode bases slowed the output edges in obuf_tran at fast (14.9 ps against 14.5 ps without it, build/runs/sp_a4_obuf_tran_fast and sp_a4nocap_obuf_tran_fast) and raised the trim step further, so the bases have none, as the converter cascodes on vcas have none.
- A 25 kOhm rppd in each follower's collector gave only 1.448 V at fast (build/runs/sp_a1_fast), because the follower on the switched side carries the least current (about 3 uA). The other follower carries about 20 uA at the split, which would have pushed it near saturation.

## Results

Clean comparisons were run from two copies of the project under build/runs, made with `git archive`: sp_base holds the committed blocks and sp_after the mended ones, and both hold the same vp_vi.sp and vp_bias.sp, taken from the work tree while other changes to those blocks were under way. Every run is `signoff sim signoff/volute.toml quad --corner C --samples 0` from the copy's root, with `--at temp=125 --at vdd=1.14` for the split (corner fast) and `--at temp=-40 --at vdd=1.26` for the opposite pairing (corner slow, vcc 2.375 V), where the new steering devices and cascodes have the least Vce. The run folders are build/runs/sp_base2_C and sp_after2_C, with C one of split, tt, slow, fast and low.

| Figure (quad) | split | tt | slow | fast | slow, −40 °C, vdd 1.26 V |
|---|---|---|---|---|---|
| vce_max before, V | 1.585 (xobuf.xqsqb) | 1.386 (xobuf.xqsqb) | 1.355 (xobuf.xqsqb) | 1.478 (xduty.xqfqn) | 1.444 (xduty.xqfqn) |
| vce_max after, V | 1.384 (xring.xs3_xqdp) | 1.328 (xvi.xqfa1) | 1.232 (xvi.xqfa1) | 1.404 (xvi.xqfb1) | 1.426 (xvi.xqfa1) |
| lv_max before and after, V | 1.163, 1.163 | 1.219, 1.219 | 1.168, 1.168 | 1.277, 1.277 | 1.282, 1.282 |
| iq_error_deg before, after | 0.038, 0.055 | 0.031, 0.041 | 0.665, 0.600 | 0.018, 0.026 | 0.041, 0.015 |
| duty_error_pct before, after | 0.020, 0.022 | 0.009, 0.010 | 0.339, 0.326 | 0.002, 0.002 | 0.251, 0.246 |
| trim_i, trim_q before, after | 32 32, 32 32 | 32 32, 32 32 | 31 32, 31 32 | 32 32, 32 32 | 31 31, 31 31 |
| averaged difference of I a code before, after, mV | 2.479, 2.330 | 1.826, 1.726 | 2.474, 2.301 | 1.422, 1.364 | 1.498, 1.434 |

The work tree, with the mended blocks and the vp_vi.sp and vp_bias.sp committed since, gave the same figures at the split, tt, slow and fast to the last digit (build/runs/sp_final_C). lv_max is set in the extracted ring at every point. After the change no device of vp_div4, vp_obuf or vp_duty sets vce_max anywhere, and the worst are now in vp_vi and the ring, which this work did not touch. trim_end_code stayed 0 and trim_rounds 1 in every run. The selector cascodes lower the averaged difference a code by 4 to 7 %, so the trim range in the quadrature bench narrows by as much, with the search still ending at code 31 or 32 of 0 to 63.

The blocks' own devices, from the survey deck at the split (final codes 32 and 32, and codes 24 and 24 where the duty detector starts fully switched):

| Devices | Before, V | After, V |
|---|---|---|
| vp_obuf idle steering (xqsib, xqsqb) | 1.587 | 0.831 |
| vp_obuf active steering (xqsia, xqsqa) | 1.438 | 0.699 |
| vp_obuf selector cascodes (xqcia to xqcqb) | | 0.745 to 0.785 |
| vp_obuf driver cascodes (xqei, xqeq), codes 24 | 1.35 | 1.349 |
| vp_div4 follower sinks (xqfpt, xqfnt) | 1.555 | 1.321 |
| vp_duty preamplifier cascodes (xqci, xqcq) | 1.471 | 1.179 |
| vp_duty level-shift followers, codes 24 | | 0.41 to 0.88 |

The before column is from build/runs/sp_survey_before_split (the work tree's run build/runs/sp_before_split, with vp_vi and vp_bias as they stood then), the after column from sp_survey_after2_split and sp_survey_after2_split_24. At the opposite pairing (sp_survey_after2_low_24) the least Vce of the new parts is 0.40 V on the active steering device, 0.59 V on a selector cascode and 0.67 V on a div4 sink, and the duty detector's tail drain sits at 0.52 V.

In the power-down bench at fast (`signoff sim signoff/volute.toml pd --corner fast`, build/runs/sp_base_pd_fast from sp_base and sp_after_pd_fast from the work tree), vp_obuf no longer has a device over 1.5 V (1.962 V before, on xqtq) and the preamplifier cascodes of vp_duty fall from 1.702 to 1.513 V. pd_vce_max is now 1.957 V in the ring tails (1.962 V before), and the div4 sinks stay at 1.949 V, because in power-down no current flows in their series rppd.

The block benches of benches/dev/obuf.toml, run from the same two copies (schematic, stand-in inputs):

| Figure | obuf_tran, split, before | after | duty_sweep, split, before | after | duty_sweep, fast, before | after |
|---|---|---|---|---|---|---|
| vce_max, V | 1.624 | 1.409 | 1.483 | 1.184 | 1.311 | 1.129 |
| lv_max, V | 1.159 | 1.159 | 1.140 | 1.140 | 1.260 | 1.260 |
| duty at codes 0 and 63, % | 42.84, 56.79 | 42.59, 57.05 | | | | |
| step, % a code, and largest DNL, LSB | 0.221, 0.018 | 0.229, 0.018 | | | | |
| 20 to 80 % output edge, ps | 16.5 | 17.2 | | | | |
| flip point error of I and Q, % of duty | | | −0.020 | −0.020 | −0.020 | −0.020 |
| vcc current, mA or uA | 8.35 mA | 8.35 mA | 147 uA | 163 uA | 126 uA | 142 uA |

The runs are `signoff sim benches/dev/obuf.toml BENCH --corner fast [--at temp=125 --at vdd=1.14]` in build/runs/sp_base_obuf_tran_split, sp_after_obuf_tran_split, sp_base_duty_sweep_split, sp_after_duty_sweep_split, sp_base_duty_sweep_fast and sp_after_duty_sweep_fast. obuf_tran includes a run with qen low, and every device stays under 1.41 V in it as well. In obuf_tran the selector cascodes widen the trim and slow the output edges by 0.5 to 0.7 ps, where the quadrature bench reads a smaller averaged difference a code. We have not traced why the two benches move in opposite senses. The duty detector's flip points in the quadrature bench moved by at most 0.014 mV.

## Loop bench

`signoff sim signoff/volute.toml loop --corner fast --samples 0` from the two copies (build/runs/sp_base2_loop_fast and sp_after2_loop_fast, extracted ring, other blocks as schematics):

| Figure (loop, fast) | Before | After |
|---|---|---|
| rail_count_error (band 14, 4.07 GHz) | 0.0060 | 0.0106 |
| locked | 0 | 0 |
| power_mw | 92.10 | 92.05 |
| vce_max, V | 1.430 (xdiv4.xqfpt) | 1.413 (xvi.xqfa1) |
| lv_max, V | 1.369 (xpfd.xmdx1) | 1.369 (xpfd.xmdx1) |

Both runs failed to lock in the same way (check run's last offset −352 ps) with the same power. The committed blocks fail alike with the same vp_vi.sp and vp_bias.sp, so this work does not cause it, and it was not traced further. The same bench in the work tree (build/runs/sp_after_loop_fast) gave the same transistor figures.

## Rows

vce_max and lv_max of the quadrature bench at the split guard this case, as two rows of signoff/volute.toml at corner fast with at = {temp = 125, vdd = 1.14}. One such run costs about 35 s of CPU. The vco bench, which also holds vp_obuf and vp_div4, gave 1.414 V before and 1.415 V after at the split (build/runs/sp_base2_vco_split and sp_after2_vco_split), so it does not see this case.
