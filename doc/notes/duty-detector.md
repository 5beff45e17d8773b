# Duty detector (vp_duty)

## Design

Each output pair is averaged by a series rppd of 40 kOhm and a 486 fF cap_cmim to vss on each side (19 ns). For a limited CML output with single-ended swing S, the averaged difference is S(2d - 1), so 1 mV at the comparator is 0.2% of duty at 250 mV. The series resistors draw only the comparator base current, about 20 nA, and add under 2 fF to each output, the same on all four outputs.

The comparator has three stages:

- A preamplifier of npn13G2 on 17.5 kOhm rppd loads to vcc, with 40 uA of tail and 0.35 V across each load at balance (gain about 13). Each side is 16 separate Nx=1 devices, because the kit gives every device an independent 10% area error regardless of Nx, and 16 devices cut the Vbe mismatch by four. An npn13G2 with its base at vdd sits between the pair and its lv NMOS tail, so that the tail stays below 1.3 V.
- A level shift of two Vbe (an emitter follower and a diode, one Nx=2 device each) into a 50 kOhm over 25 kOhm divider to vss. The divider puts the comparator inputs between 0.15 V (slow and cold) and 0.30 V (fast, hot and low supply), where a PMOS pair with its tail at vdd keeps at least 0.3 V on every device. With the preamplifier off and vcc up, the same chain holds the lv gates below 0.5 V, so no bias is needed for protection at power-up.
- An lv PMOS five-transistor OTA with an NMOS mirror, an NMOS common-source stage with twice the mirror width, and an inverter to dutyi. The divider costs a factor of three in gain ahead of the OTA, which still leaves its offset under 0.1 mV at the input. The stages after the preamplifier add about 0.1 mV of systematic input offset.

Currents come from ibdt through an lv PMOS diode (5 uA unit): PMOS mirrors give 10 uA to each OTA tail and each second stage, and an NMOS mirror gives 40 uA to each preamplifier tail. The level shifts draw 5 to 11 uA a side from vcc.

dutyi is high while the duty of I is above 50% (ip high for more than half of the period), and dutyq likewise.

## Ports

| Port | Direction | Level |
|---|---|---|
| vcc, vdd, vss | supply | 2.5 V, 1.2 V, ground |
| vbn | bias | not used inside the block |
| ibdt | bias | 5 uA sink into the block's PMOS diode, which holds it near 0.5 V |
| ip, in, qp, qn | input | buffer outputs at collector levels |
| dutyi, dutyq | output | 1.2 V CMOS |

## Results

Schematic figures from `signoff sim benches/dev/obuf.toml duty_sweep --corner C`, with `--at temp=-40` for slow and cold and `--at temp=125 --at vdd=1.14 --at vcc=2.375` for fast and hot at low supply. Each input pair is driven at 3.2 GHz through 89 Ohm with 15 ps edges and 110 fF per side, and the bench bisects the input duty (nine runs from 48 to 52%) for the point where each output crosses vdd/2. The resolution is 0.008% of duty.

| Figure (bench) | tt | slow | fast | slow, -40 C | fast, 125 C, 1.14 and 2.375 V |
|---|---|---|---|---|---|
| I flip point error, % of duty (duty_sweep) | -0.020 | -0.004 | -0.020 | -0.012 | -0.027 |
| Q flip point error, % of duty (duty_sweep) | -0.020 | -0.004 | -0.020 | -0.012 | -0.027 |
| ripple on the averaged node, mV peak to peak (duty_sweep) | 1.05 | 0.84 | 1.31 | 0.87 | 1.25 |
| vcc current, uA (duty_sweep) | 119 | 118 | 126 | 97 | 134 |
| vdd current, uA (duty_sweep) | 50 | 63 | 51 | 50 | 54 |
| vce_max, V (duty_sweep) | 1.27 | 1.23 | 1.31 | 1.18 | 1.23 |
| lv_max, V (duty_sweep) | 1.20 | 1.14 | 1.26 | 1.14 | 1.14 |

The figures above were made with two Nx=1 devices for each follower and diode of the level shift. Each pair is now one Nx=2 device, which cuts the block from 82 to 74 npn13G2 and lowers the shifted level by about 36 mV (12 mV at the comparator inputs). The PDK gives every npn13G2 instance an independent 10% area error whatever its Nx (sg13g2_hbt_mod_mismatch.lib), so one Nx=2 device matches like one Nx=1 device. Behind the preamplifier's gain of about 13 the level shift adds about 0.4 mV of standard deviation instead of 0.3 mV. The preamplifier pairs keep their 16 devices a side for the same reason, because fewer, larger devices would raise the offset by the square root of the merge factor.

With the merged level shift, duty_sweep at tt flips at -0.0195% of duty for I and for Q, with 119.3 uA from vcc, 50.3 uA from vdd, vce_max 1.267 V and lv_max 1.20 V, the same as before to the resolution of the bisection. At fast it flips at -0.0195% with vce_max 1.311 V and lv_max 1.26 V, and at slow at -0.0039% with vce_max 1.231 V and lv_max 1.14 V, also unchanged. The mismatch samples were not rerun.

These runs carry no mismatch, so the offset above is systematic. Eight mismatch samples of duty_sweep at tt (run with a temporary samples row in the development configuration) gave flip errors of -0.22 to +0.19% for I and -0.27 to +0.15% for Q, a standard deviation of 0.15% of duty, about 0.7 mV. That is under the 1 mV target as a standard deviation but not at three standard deviations (about 0.45% of duty), and it adds directly to the duty after trim in the quadrature bench's mismatch run.

## Design failures met on the way

- The first level shift was two Vbe with no divider into an NMOS OTA, which put the OTA inputs at 0.82 V at slow. With vdd at 1.14 V and the PMOS load diode at 0.72 V, the input pair ran at 64 mV of Vds, its gain fell below one, and duty_sweep at slow flipped at 48.78%, an error of 1.2%. A three-quarter divider and wider loads mended slow, but in duty_sweep at slow and -40 C the inputs fell to 0.34 V, because two Vbe rise by 0.36 V from 125 to -40 C while vcc stays at 2.375 V. The flip error there was still 0.035%, yet the vdd current fell from 46 to 18 uA with the OTA tail in triode. The one-third divider into a PMOS pair covers both ends.
- The first bisection started each run from an operating point with the averaging nodes forced by .ic near their final values, and the operating point failed to converge close to balance at tt. The stand-in now starts each source at its own average, so no .ic is needed.
