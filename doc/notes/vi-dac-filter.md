# Centring DAC filter

The centring DAC of vp_vi moves 0.5 uA units between two nodes, and a code step must reach the ring slowly enough for the loop to follow it. We filter the DAC's output with a time constant of at least 40 us at every corner.

## Circuit
The six binary NMOS units and the fixed unit of code 32 sink from two diode-connected sg13_hv_pmos (dp and dn), and two matched sg13_hv_pmos mirrors return the currents to the translinear loads, dn into sp and dp into sn. Each mirror gate is fed from its diode through 2.8 MOhm of rppd, and 11.2 pF of cap_cmim sits across the two gates.

- The DC transfer is the one the DAC had when its units sank from sp and sn directly. Each fixed source (xmfp, xmfn) is 6.42 um narrower, the width of the DAC's full scale (64 units) in the ibvi mirror, so the current into each load is the same at every code. With sp and sn held at 1.25 V at tt, the load currents of the two versions differ by 0.1 uA at code 32 (a fifth of a unit, on both sides alike), and their change from code 0 to code 63 differs by 0.3%. The V-to-I draws 0.525 mA from vcc at tt in both versions (vco bench).
- The capacitor is differential, so the time constant is 2RC (63 us at nominal values). Code 32, the reset value, draws equal currents on both sides, so the capacitor starts with no charge at power-up and the filter needs no start-up path. The common mode of the two gates settles through the resistors and the gate capacitance within a microsecond.
- Away from code 32 the two diodes carry unequal currents, so a code step moves the two diode voltages by unequal amounts. The common part of that move passes at once. From code 56 (56 and 8 units) it is about 6% of the step.
- The resistors are rppd because its sheet resistance moves by 10% over the resistor corners and by less than 3% over temperature. rhigh would need a fifth of the length but falls to 60% of its value at the bcs corner and 125 °C. At fast (bcs, −40 °C) the time constant is 0.8 of its tt value, which sets the size.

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
| Frequency at codes 0, 31, 32, 33, 63 (GHz) | 2.2148, 2.4402, 2.4490, 2.4566, 2.7367 | 2.6057, 2.8738, 2.8868, 2.8957, 3.2286 | SLOW_F |
| Step around code 32, (f33 − f31)/2 over f32 | +0.335% a code | +0.380% a code | SLOW_STEP |
| Mean step from code 0 to 63 | +0.338% a code | +0.343% a code | SLOW_MEAN |
| Time constant from code 32 | 63.4 us | 50.9 us | SLOW_TAU32 |
| Time constant from code 56 | 63.0 us | 50.6 us | SLOW_TAU56 |
| Share of the step left at 100 kHz, from code 32 and 56 | 2.5%, 8.8% | 3.2%, 8.3% | SLOW_SHARE |
| CPU time | 102 s | 137 s | SLOW_CPU |

A higher code raises the frequency. The step is larger than the 0.25% a code that the DAC was sized for, so the model should take the bench's figure (ctr_step), and the range from code 0 to code 63 is −9.6% to +11.7% of the frequency at code 32 at tt.

A pole of 63 us alone leaves 2.5% at 100 kHz, so from code 32 nothing passes at once, and from code 56 about 6% does. A transient version of the bench at tt (commit e51aae4, 1 us code edge) gave the same pole: the step from 32 to 33 reached 63% after 63.3 us and 86% after twice 63.5 us. From code 56 the 63% point came at 57.1 us, because of the share that passes at once. At fast that transient stopped with a time step too small at the code edge, so the bench reads the corner in a small-signal run instead.

The same frequency measurement on the unfiltered DAC gave 2.4411, 2.4501, 2.4577 and 2.7392 GHz at codes 31, 32, 33 and 63 at tt (its window was too short for code 0), a step of 0.339% a code. The filter therefore moved the step by 1.2% of itself and the frequency at code 32 by 0.04%.
