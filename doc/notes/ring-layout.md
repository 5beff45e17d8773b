# Ring core and band bank layout

The ring core and its band bank (vp_ring) are drawn by layout/vp_ring.py, a klayout.db script run under `klayout -zz` with the kit's PCell library (`make layout`). It writes build/layout/vp_ring.gds, which signoff/vp_ring.toml reads. The device sizes stand in one table at the top of the script, and every position in the bank follows from them, so a resized fixed capacitor (FIXED_CAP) needs no other edit.

## Floorplan

One stage cell (vp_ring_stage) is placed four times in two rows. Stages 0 and 1 form the upper row. Stages 3 and 2 form the lower row, turned by 180 degrees, so stage 2 is the image of stage 0 and stage 3 the image of stage 1. The I taps (stage 0) and the Q taps (stage 2) therefore see the same wiring, and the divider's stage (1) and the dummy's stage (3) drive the same links.

Each stage takes its inputs at its lower left corner and gives its outputs at its lower right corner. The p pin of a pair sits 1 um (PIN) from both edges of its corner and the n pin 2.6 um (PIN + PAIR). The column gap and the row gap are both 10 um (GAP), so every p wire runs 12 um and every n wire 15.2 um, whichever gap it crosses:

| Link | Crosses | Layer |
|---|---|---|
| 0 to 1 | column gap, upper row | Metal3, straight |
| 1 to 2 | row gap, right side | Metal4, straight |
| 2 to 3 | column gap, lower row | Metal3, straight |
| 3 to 0 | row gap, left side | Metal4 with the crossover |

Inside a stage, from the row gap outward:

- the two ring tracks on Metal3 (p at 1.0 um, n at 2.6 um), which carry the inputs to the input pair's bases and the outputs to the latch and follower bases;
- row 1: input pair, latch pair and the two followers, kit npn13G2 cells abutted at their outline;
- the channel under the vss rail, with the level-shift resistors, the a and l emitter nodes and five ptap1 ties;
- row 2, mirrored so that its collectors face row 1: steering pair, tail (Nx=4) and the follower sinks;
- the control buses sp, vbn and sn on Metal3;
- row 3: steering and tail degeneration, sink degeneration and the two loads;
- the band bank.

The bank has one cap column for each collector (n on the left, p on the right), five bleeds beside each column and the five switches stacked in the middle of the lane between the bleeds. The smallest bit sits nearest the ring, and the fixed capacitor sits on top, where its bottom plate reaches the vss rail. Each switch stands level with its own pair of capacitors, source towards the n column and drain towards the p column, so that the whole bank is its own mirror image about the lane's centre line and the two plates of a bit reach their switch along mirror images of one path. The 57 um bleeds are straight, plate end at the bottom (level with bit 0) and vss end at the top. Each plate track runs on Metal3 from its switch to its bleed, where a Metal2 drop over the bleed reaches the bleed's plate end and a Metal5 tab reaches the capacitor's bottom plate. The stage is 50.6 um by 96.9 um. doc/plots/ring_layout.png is KLayout's view of build/layout/vp_ring.gds in the kit's colours (`make plots`).

## Wiring

| Layer | Use |
|---|---|
| Metal1 | device terminals, ties and the vss lines beside the switch stack, switch source and drain extensions |
| Metal2 | emitter and base connections, bleed drops, band spines 0, 2 and 4, vss tops of the bleeds |
| Metal3 | ring tracks and the column-gap links, collector tracks over row 1, sp, vbn, sn, band0 to band4, plate tracks, band links and their vss shields in the row gap |
| Metal4 | collector risers, row-gap links, spines of sp, vbn, sn and bands 1 and 3, supply drops |
| Metal5 | cap bottom plates and their tabs, vss spines |
| TopMetal1 | cap top plates, one strip a column on the collector |
| TopMetal2 | rails (vss over the channel under row 1, vcc over row 3, vss over the bleed tops) and the two full-height straps |

Each collector node joins its two row 1 collectors on a short Metal3 track over row 1, reaches the latch and follower bases and the outgoing link on its ring track, and climbs one Metal4 riser to the TopMetal1 strip that joins the top plates of its column. The top plates face the collector, so the bottom-plate parasitic lands on the switched plates and on vss. The p and n tracks sit 1.6 um apart. At 0.8 um the pair coupled by 6.4 fF.

The control buses sp, vbn and sn cross each stage on Metal3 between row 2 and row 3. vbn runs between sp and sn, so that sp and sn have the same neighbours. The buses meet on Metal4 spines in the column gap (sp, vbn and sn at 0.8, 1.6 and 2.4 um from its left edge), where the ports are labelled.

## Band lines

Each bit's gate contact sits above its channel in the middle of the lane, and its band line leaves it on Metal3 at that height, across the whole width of the stage. A line that crossed only the half towards the column gap would load the p plates in stages 0 and 2 and the n plates in stages 1 and 3, so every line crosses both columns. Because the switches stand level with capacitors of very different sizes, the five lines lie 5.5 to 14.5 um apart inside a stage, where they couple by well under 1 fF.

In the column gap the band spines lie 1.4 um apart on alternate layers (bands 0, 2 and 4 on Metal2 at 4.4, 7.2 and 10.0 um, bands 1 and 3 on Metal4 at 5.8 and 8.6 um), so a spine's nearest neighbour on its own layer is 2.8 um away. The Metal5 vss spine at 3.4 um joins the two core vss rails. The band input bleeds (xrg0 to xrg4) lie along the row gap, fed from the spines by Metal3 links 1.6 um apart, with a vss line between every two links. Their vss return runs on Metal3 on both sides of them to the vss spine. The vcc rails end on a strap at the left edge and the vss rails on a strap at the right edge, both on TopMetal2 and both the full height of the block.

## Crossover

Stage 3 closes the ring into stage 0 with its pair crossed. c3p runs up the left side on Metal4, steps 1.6 um sideways on Metal4 in the middle of the row gap and enters stage 0 as inn. c3n drops to Metal3 for 2 um to pass under that step and enters stage 0 as inp. What differs from the other links:

- c3p joins a p pin to an n pin, so it runs 15.2 um against 12 um on c1p, its image in the other row gap, and ends with 21.8 fF of wiring against 21.3 fF;
- c3n runs 15.2 um like c1n, but 3.6 um of it on Metal3 with two more vias, and the two agree within 0.03 fF;
- the two horizontal links cross the eight control spines (Metal2 and Metal4) and the vss spine (Metal5), the two vertical links cross nothing.

## Devices

- npn13G2 with Nx=1 is the kit's cell from sg13g2_pr.gds. The cells abut at their outline (6.7 um by 7.11 um), the pitch at which the deck passes.
- The tail xqt (Nx=4) has no kit cell of its size, so it is the kit's KLayout npn13G2 PCell with Nx=4, one device as in the schematic. It passes DRC and LVS in the block. Drawn with Nx=1, the same PCell differs from the kit's cell only in its pin shapes (an XOR of every layer), so the generator that the deck refuses is Magic's, not KLayout's.
- rppd, cap_cmim and sg13_lv_nmos are the kit's PCells at the schematic's sizes. The nmos PCell draws no gate contact, so the script adds one above each switch.
- Substrate ties are ptap1 cells of 1 um, five a stage under the core vss rail and ten in the bank, one on each side of every switch, all on the one vss net.
- vdd has no device in vp_ring. Its port is a 1 um Metal3 stub at the left edge with a pin label, and LVS matches it as a port with nothing on it.

## Figures

All figures are from the extracted layout, `signoff run signoff/vp_ring.toml --only drc,lvs,pex` (no corner), build/signoff/vp_ring/report.json.

| Figure | Value |
|---|---|
| vp_ring.area_um2 | 25111 (123.2 um by 203.8 um, straps included) |
| vp_ring.wiring_fF | 1059, every net |
| DRC, kit deck | no violation |
| LVS | 193 devices and 27 ports match |

Wiring capacitance of single nets is the sum of every extracted capacitor on the net (build/signoff/vp_ring/netlists/vp_ring.spice, the same netlist as `signoff extract signoff/vp_ring.toml vp_ring` writes). The first column is the layout with the switches side by side and the band lines packed at 0.8 um (commit 53363a2), the second the present one.

| Net | side by side, fF | stacked, fF |
|---|---|---|
| c0p, c0n | 20.4, 20.7 | 20.4, 20.7 |
| c1p, c1n | 20.8, 19.8 | 20.8, 20.0 |
| c2p, c2n | 20.3, 20.6 | 20.2, 20.7 |
| c3p, c3n | 21.3, 19.9 | 21.3, 20.0 |
| stage 0 plates mp0 to mp4 | 6.3, 6.5, 7.0, 9.3, 9.9 | 3.3, 4.0, 5.4, 7.1, 9.8 |
| stage 0 plates mn0 to mn4 | 4.7, 6.9, 8.2, 11.6, 13.0 | 3.3, 4.0, 5.4, 7.2, 9.9 |
| sp, sn, vbn | 49.6, 72.6, 70.1 | 48.2, 51.5, 80.8 |
| sp to sn | 30.8 | 0.3 |
| band0 to band4 | 69.0, 90.8, 90.9, 90.8, 63.3 | 32.1, 30.4, 33.3, 34.3, 37.8 |
| largest coupling between two band lines | 40.5 (band2 to band3) | 2.1 (band1 to band3) |

The plates of stages 1 to 3 agree with stage 0 within 0.1 fF, and mp and mn of every bit agree within 0.1 fF.

Coupling between the band lines in the stacked layout, fF:

| | band1 | band2 | band3 | band4 |
|---|---|---|---|---|
| band0 | 1.72 | 1.58 | 0.18 | 0.17 |
| band1 | | 1.37 | 2.09 | 0.16 |
| band2 | | | 0.62 | 2.01 |
| band3 | | | | 0.68 |

Most of what is left is between spines of one layer, 2.8 um apart over 85 to 160 um. The rest of each line's capacitance goes to vss, and it is set by the length. A line crosses four stage widths and the column gap twice (about 220 um), and its spine spans both rows (85 um for band 0, 160 um for band 4). Vss shields beside the spines would take the coupling to zero, but would add about 10 fF to every line.

The collector wiring inside the block (about 21 fF) already exceeds the schematic's estimate for c1 and c3 (15 fF in vp_top, which also covers the route to the divider and the dummy), and nearly fills the 25 fF of c0 and c2. The schematic carries no wiring on the bank plates.

## Extracted ring, first look

Before the ring bench exists we ran one check deck in build/ (not committed): the ring with vp_vi, the vco bench's bias and load stand-ins and its external wire estimates (15 fF on each collector, 10 fF on each follower output), band 0, vctrl = 0.85 V, one 6 ns transient at each corner with the period taken over five cycles (ngspice, schematic ring from analog/vp_ring.sp, extracted ring from `signoff extract signoff/vp_ring.toml vp_ring`). These are check figures, not the ring_fmax row.

| Corner | schematic ring | extracted ring | ratio |
|---|---|---|---|
| tt | 4.674 GHz | 3.840 GHz | 0.82 |
| slow | 3.927 GHz | 3.269 GHz | 0.83 |
| fast | 5.506 GHz | 4.463 GHz | 0.81 |

The same deck at tt with vctrl at mid-window (0.575 V) gives the steps of the bank:

| Step | schematic ring | extracted ring |
|---|---|---|
| band 0 to band 1 (top step) | 4.357 to 4.201 GHz, 3.7% | 3.580 to 3.489 GHz, 2.6% |
| band 7 to band 8 (largest carry) | 3.308 to 3.134 GHz, 5.6% | 2.876 to 2.707 GHz, 6.2% |

The plate wiring shrinks the top step and widens the carry, as expected from the weight it takes from bit 0. Both stay within the 13.7% that one band spans over the vctrl window.

At slow the extracted ring in this deck stays 1% under the 3.3 GHz of ring_fmax. The product's loads and routes are not drawn yet, so the ring bench decides, and the fixed capacitors (about 85 fF on each collector) are the place to recover it.

## Back in the loop

signoff/volute.toml carries the ring's layout key, so every bench of the models configuration simulates the extracted ring. The wire estimates of vp_top.sp that the drawing replaces were removed: the ring's internal collector links (c1, c3), the follower stubs of stages 0 and 2 and the distribution of sp and sn over the four stages. What remains are the routes from the ring's edge, 15 fF on the I and Q collectors to the buffer, 15 fF on the stage 1 and 3 taps to both dividers and 10 fF on sp and sn from the V-to-I. The vco bench carries the same routes.

### Re-centring

With the fixed capacitors at 7.48 um, the ring bench (`signoff sim signoff/vp_ring.toml ring --corner C`, extracted, with the wire estimates as they were before) gave 3.95, 3.35 and 4.59 GHz at tt, slow and fast, 0.82 of the schematic and 1.6 % above ring_fmax at slow. Resizing the fixed capacitors in a copy of the extracted netlist gave 3.76 GHz at slow with 6.5 um, 4.19 GHz with 5.5 um and 4.65 GHz with 4.5 um. We chose 5.8 um, which puts band 0 at the window's top back where the schematic had it before extraction (4.05 GHz at slow), so the low end keeps its margin at fast as well. With the block redrawn at 5.8 um and the routes above, the ring bench gives 5.02, 4.26 and 5.84 GHz at tt, slow and fast (runs build/runs/ring-ext3-C, extracted, before the band lines were redrawn), and the vco bench 1.68 to 5.02 GHz with 215 MHz of overlap at tt and 1.97 to 5.84 GHz with 267 MHz at fast.

### Band steps

The band lines cross all four stages, and in the first drawing each carried about 90 fF, 40 fF of it to each neighbouring line. Through the benches' 1 kOhm band driver a switch is then fully on only about 0.25 ns after its bit steps. In a check deck at tt (extracted, band 0 to band 9 at 3.0 ns) the first period after the step read 4.04 GHz, and the period came within 0.3 % of the settled 3.50 GHz 0.6 ns after the step. The vco bench had read each band 0.2 periods after its step, and on the extracted ring it printed bands 2 and 4 faster than bands 1 and 3 and an overlap of -151 MHz, although the settled bands are in order. The fit read Kvco/f 0.296 /V in band 9 against 0.263 /V from two separate settled runs. Both now wait 0.6 ns after a band step (BAND_SETTLE in benches/vco.py and volute/fit.py). The vco bench measures mid-window only in bands 0, 1, 16 and 31, where its figures use it, which keeps its run time as before.

The same coupling kicked a band line held at vdd above vdd when its neighbour rose, so the vco bench printed lv_max 1.36 V at tt and 1.43 V at fast on the extracted ring, at switch gates. The band lines were redrawn with less coupling (below).

### Pump code

Kvco/f of the extracted ring in the bands that N = 32 uses is about 0.263 /V at tt (0.256 /V on the schematic), and choose_pump_code (volute/loop.py) then asks for code 4 instead of 5 to bring the bandwidth nearest 4.2 MHz. The ICP register resets to 4 (rtl/vp_regs.sv) and every bench uses that code. On the extracted ring the jitter-transfer bandwidth with code 4 is 4.26 to 4.52 MHz at tt (the parameter file of run build/runs/model-ext2-tt, evaluated with code 4), and the model bench gives 4.27 to 4.55 MHz at slow and 4.46 to 4.61 MHz at fast (runs build/runs/model-ext-slow and model-ext-fast, model). The bench also prints pump_code_fit, the code that the corner's own measured gain would ask for (4, 3 and 5 at tt, slow and fast).

## Resizing

We drew the block with the fixed capacitor at 5, 12 and 20 um, each against a copy of the schematic with the same size, and changed nothing else. DRC and LVS passed all three, and the stage grows wider once the fixed capacitor is the largest (35636 um² at 20 um). The script stops with an error if the cap column comes within 4 um of the bleed tops (a fixed capacitor of about 24 um).

## Design failures

- Kit npn13G2 cells placed closer than their outline failed CntB.h1, pSD.b (at a 7.0 um pitch) and LU.d1 where outer actives merged, in a pitch test before the stage was drawn. The cells now abut at the outline.
- The nmos PCell at w = 0.5 um draws Metal1 strips of 0.08 um², under M1.d. The script extends source and drain in Metal1 below the channel, where their vias sit.
- The first stage failed M2.b at every switch, because the source jog was 0.3 um wide beside its 0.4 um via pad. The jog is now 0.4 um.
- The same run failed TM1.b beside each column strip, where the riser's TopMetal1 landing stopped 0.8 um short of the first top plate. The landing now reaches into the plate.
- With the pair offset at 0.8 um the collector wiring was 24.7 fF, of which 6.4 fF coupled p to n. At 1.6 um it is 21.0 fF with 2.5 fF between the pair.
- c2n carried 0.5 fF more than c0n, because the bleeds' vss return ran only below them and the vcc strap was shorter than the vss strap. The return now runs on both sides and both straps are the full height.
- With the largest bit nearest the switches, the plate wiring of bit 0 was 9.7 fF. With the order reversed it was 6.4 fF (mp0) and 4.7 fF (mn0).
- With the five band lines packed 0.8 um apart across the block, each carried up to 91 fF, of which about 40 fF coupled to each neighbour. A bit that rose kicked its neighbour, held at vdd through the bench's 1 kOhm driver, above vdd, and the vco bench printed lv_max 1.35 V at tt and 1.41 V at fast on the extracted ring. The lines now leave the switches at their own heights, 5.5 um apart or more, and the spines alternate between Metal2 and Metal4 (see Band lines).
- With the switches side by side, each bit's two plate tracks differed in length, most for bit 4 (mn4 13.0 fF against mp4 9.9 fF), so an open bit loaded the n collector more than the p collector. The switches are now stacked in the lane's centre and the bank is mirror-symmetric.
- sn lay between sp and vbn and carried 73 fF against 50 fF on sp. vbn now lies between them.
- In the first stacked layout bands 1 and 3 were on Metal2 and band 0 on Metal4, 2 um from the sn spine, and sn coupled 1.8 fF to band 0. The layers are now the other way round.

## Effect on the oscillator

The vco bench steps the bands in one transient. We ran it on the stacked layout with `signoff sim signoff/volute.toml vco --corner fast --out build/runs/vco-fast-2`. For the side-by-side layout we used a copy of the configuration in build/ that reads the GDS of commit 53363a2 (build/runs/vco-fast-before). Both runs simulate the extracted ring with vp_vi, vp_obuf and vp_div4 from their schematics.

| Figure | side by side, fast | stacked, fast | stacked, tt (see below) |
|---|---|---|---|
| lv_max, V | 1.4316 | 1.26 | 1.20 |
| vce_max, V | 1.4223 | 1.4228 | 1.3313 |
| fmin, GHz | 1.9714 | 1.9713 | 1.6799 |
| fmax, GHz | 5.8369 | 5.9129 | 5.0845 |
| smallest band overlap, MHz | 267.25 | 274.69 | 224.31 |
| top step at mid-window | 2.94% | 3.24% | 3.24% |

lv_max now equals vdd at fast, and at tt in the check run, as on the schematic ring. A closed switch with its plates at vss sets it, so no band line is kicked above its rail. The first stacked layout (band spines 1 and 3 on Metal2, commit efc1dda) gave the same 1.26 V at fast (build/runs/vco-fast-1). The bench's command.log does not name the device.

At tt the same command (build/runs/vco-tt-1 and vco-tt-2) stops at the first operating point, with every node at NaN after "singular matrix" at the band driver's resistor. The circuit is the one that LVS matched before. Only the order of the extracted netlist differs. A short operating-point deck in build/optest with the same netlist converges to the same point (c0p 2.3856 V) with the sparse solver, with gmin 1e-10 or with rshunt 1e12, but not with KLU and gmin 1e-11 as the bench sets them. With the bench's options it also converges when the extracted capacitors are left out, moved ahead of the devices, or the device lines are reversed, so the failure follows the order of the lines and not the circuit. The side-by-side netlist converges with the bench's options. The tt column above comes from a copy of the bench in build/diag whose only change adds rshunt=1e12 (build/runs/vco-tt-rshunt-2), so it is a check figure and not the bench's own.

The ring bench (`signoff sim signoff/vp_ring.toml ring --corner slow`) gives band 0 at the window's top at 4.306 GHz, against 4.257 GHz for the side-by-side layout, with vce_max 1.205 V and lv_max 1.14 V (build/runs/ring-slow-2 and ring-slow-before). The lighter plates raise band 0 by 1.2% at slow and fmax by 1.3% at fast, and the top step grows from 2.94% to 3.24% at fast, because bit 0's plates lost 3 fF (mp0) and 1.4 fF (mn0). At fast the ring bench gives 5.9132 GHz (5.8381 GHz side by side). At tt it stops at the operating point like the vco bench, and gives 5.087 GHz (5.0245 GHz side by side) with the rshunt copy, which reproduces the bench's own figures at fast (5.9132 GHz) and slow (4.3059 GHz). The vco bench, which the ring bench shares, now sets rshunt=1e12 itself, and the ring bench then gives 5.087, 4.306 and 5.913 GHz at tt, slow and fast (build/runs/ring-l2-C, extracted).

## Open points

- The band spines still couple by up to 2.1 fF over their length, between spines of one layer. If a stronger band driver than 1 kOhm brings the kick back, vss shields between the spines will remove it, at about 10 fF more on each line.
- vbn now carries 81 fF (70 fF before), because it has two bus neighbours.
