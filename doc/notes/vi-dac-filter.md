# Centring DAC filter

The centring DAC of vp_vi moves 0.5 uA units between two nodes, and a code step must reach the ring slowly enough for the loop to follow it. We filter the DAC's output with a time constant of at least 40 us at every corner.

## Circuit
The six binary NMOS units and the fixed unit of code 32 sink from two diode-connected sg13_hv_pmos (dp and dn), and two matched sg13_hv_pmos mirrors return the currents to the translinear loads, dn into sp and dp into sn. Each mirror gate is fed from its diode through 2.8 MOhm of rppd, and 11.2 pF of cap_cmim sits across the two gates.

- Apart from the switch sizing below, the DC transfer is the one the DAC had when its units sank from sp and sn directly. Each fixed source (xmfp, xmfn) is 6.42 um narrower, the width of the DAC's full scale (64 units) in the ibvi mirror, so the current into each load is the same at every code. The V-to-I draws 0.525 mA from vcc at tt in both versions (vco bench).
- The capacitor is differential, so the time constant is 2RC (63 us at nominal values). Code 32, the reset value, draws equal currents on both sides, so the capacitor starts with no charge at power-up and the filter needs no start-up path. The common mode of the two gates settles through the resistors and the gate capacitance within a microsecond.
- Away from code 32 the two diodes carry unequal currents, so a code step moves the two diode voltages by unequal amounts. The common part of that move passes at once. From code 56 (56 and 8 units) it is about 6% of the step.
- The resistors are rppd because its sheet resistance moves by 10% over the resistor corners and by less than 3% over temperature. rhigh would need a fifth of the length but falls to 60% of its value at the bcs corner and 125 °C. At fast (bcs, −40 °C) the time constant is 0.8 of its tt value, which sets the size.

## Midscale carry at slow
We checked the DAC in operating points of vp_vi alone, with sp and sn held at 1.2 V by sources (a short deck, not kept as a bench). At slow the unfiltered DAC moved the current of sn's load by 1.7 uA (3.6 units) the wrong way from code 31 to code 32, where it should move by one unit the right way. Every steering switch was 1 um wide, so the 16 uA of bit 5 needed 1 V of gate drive from a 1.14 V gate, and its unit source was left with 0.13 V across it, in the triode region. We sized each switch with its bit (1 um for bit 0 up to 32 um for bit 5), which holds every k node between 0.39 and 0.42 V at slow. The same check then gives 0.74 uA from code 31 to 32 and 0.47 uA from 32 to 33 at slow, and 0.76 uA and 0.47 uA at tt, all the right way, so the carry is monotonic but still 0.6 of a unit large. From code 0 to code 63 the current moves by 31.8 uA at tt against 31.5 uA before.

## Area
The filter takes about 14,900 um² of drawn devices:

| Device | Size | Area |
|---|---|---|
| xrfp, xrfn (rppd) | 0.5 um wide, 5,449 um long in 45 segments, each | about 3,700 um² each at a 0.68 um pitch |
| xcfa, xcfb (cap_cmim) | 61.1 um square, 5.6 pF each | 7,470 um² together |
| xmdp, xmdn, xmop, xmon (sg13_hv_pmos) | 6.4 um / 2 um each | under 100 um² |

The capacitors lie in the top metals and can be placed over the resistors, which would bring the footprint near 7,500 um².

## Results
The DAC bench (`signoff sim benches/dev/ring.toml ring_dac --corner CORNER`, schematic, band 16, vctrl = 0.575 V) measures the frequency at five codes in short transients that start from their own operating points, so the filter sits at its DC value. It then drives a small-signal current from dn to dp, which is what a code step does, and reads the corner of v(sp) − v(sn), whose difference sets the split of the ring's tails within nanoseconds.

| Figure | tt | fast | slow |
|---|---|---|---|
| Frequency at codes 0, 31, 32, 33, 63 (GHz) | 2.2109, 2.4369, 2.4490, 2.4566, 2.7381 | 2.6035, 2.8720, 2.8866, 2.8955, 3.2294 | 1.8616, 2.0620, 2.0728, 2.0795, 2.3304 |
| Step around code 32, (f33 − f31)/2 over f32 | +0.404% a code | +0.408% a code | +0.423% a code |
| Mean step from code 0 to 63 | +0.342% a code | +0.344% a code | +0.359% a code |
| Time constant from code 32 | 63.4 us | 50.9 us | 78.2 us |
| Time constant from code 56 | 63.0 us | 50.6 us | 77.5 us |
| Share of the step left at 100 kHz, from code 32 and 56 | 2.6%, 8.8% | 3.2%, 8.2% | 2.1%, 9.7% |
| CPU time | 104 s | 137 s | 112 s |

A higher code raises the frequency. At tt the carry from code 31 to 32 raises it by 0.50% and the step from 32 to 33 by 0.31%, so the step around code 32 reads larger than the mean. Both are above the 0.25% a code that the DAC was sized for, and the range from code 0 to code 63 is −9.7% to +11.8% of the frequency at code 32. The model should take the mean step (0.34%) and allow for a carry of up to 0.5% at code 32.

A pole of 63 us alone leaves 2.5% at 100 kHz, so from code 32 nothing passes at once, and from code 56 about 6% does. A transient version of the bench at tt (commit e51aae4, with the earlier 1 um switches and a 1 us code edge) gave the same pole: the step from 32 to 33 reached 63% after 63.3 us and 86% after twice 63.5 us. From code 56 the 63% point came at 57.1 us, because of the share that passes at once, and the same ratio puts it near 46 us at fast. At fast that transient stopped with a time step too small at the code edge, so the bench reads the corner in a small-signal run instead.

The same frequency measurement on the unfiltered DAC with 1 um switches gave 2.4411, 2.4501, 2.4577 and 2.7392 GHz at codes 31, 32, 33 and 63 at tt (its window was too short for code 0), a step of 0.339% a code around code 32. The filtered DAC gives the same frequency at code 32 within 0.05%, and the difference in the step around code 32 comes from the switch sizing.
