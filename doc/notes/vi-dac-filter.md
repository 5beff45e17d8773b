# Centring DAC filter

The centring DAC of vp_vi moves 0.5 uA units between two nodes, and a code step must reach the ring slowly enough for the loop to follow it. We filter the DAC's output with a time constant of at least 40 us at every corner.

## Circuit
The six binary NMOS units and the fixed unit of code 32 sink from two diode-connected sg13_hv_pmos (dp and dn), and two matched sg13_hv_pmos mirrors return the currents to the translinear loads, dn into sp and dp into sn. Each mirror gate is fed from its diode through 2.5 MOhm of rppd, and 10 pF of cap_cmim sits across the two gates.

- The DC transfer of the DAC is the one it had when its units sank from sp and sn directly. Each fixed source (xmfp, xmfn) is 6.42 um narrower, the width of the DAC's full scale (64 units) in the ibvi mirror, so the current into each load at every code is the same as before. With sp and sn held at 1.25 V at tt, the load currents of the two versions differ by 0.1 uA at code 32 (a fifth of a unit, on both sides alike), and the change from code 0 to code 63 differs by 0.3%.
- The capacitor is differential, so its time constant is 2RC (50 us at nominal values). Code 32, the reset value, draws equal currents on both sides, so the capacitor starts with no charge at power-up and the filter needs no start-up path. The common mode of the two gates settles through the resistors and the gate capacitance within a microsecond.
- Away from code 32 the two diodes carry unequal currents, so a code step moves the two diode voltages by unequal amounts. The common part of that move passes at once, and the bench measures that share.
- The resistors are rppd because its sheet resistance moves by 10% over the resistor corners and by less than 3% over temperature. rhigh would need a third of the area but falls to 60% of its value at the bcs corner and 125 C.

## Area
The filter's devices take about 13,300 um² as drawn devices, before any sharing of area:

| Device | Size | Area |
|---|---|---|
| xrfp, xrfn (rppd) | 0.5 um wide, 4,865 um long in 40 segments, each | about 3,300 um² each at a 0.68 um pitch |
| xcfa, xcfb (cap_cmim) | 57.74 um square, 5 pF each | 6,670 um² |
| mirrors and diodes (sg13_hv_pmos) | 6.4 um / 2 um, four | under 100 um² |

The capacitor lies in the top metals and can be placed over the resistors, which would bring the footprint near 6,700 um².

## Results
The DAC bench (`signoff sim benches/dev/ring.toml ring_dac --corner tt`, schematic, band 16, vctrl = 0.575 V) measures the frequency at five codes in short transients that start from their own operating points, and then steps the code by one in two long runs that follow the filter alone. The split of the ring's tails follows v(sp) − v(sn) within nanoseconds, so the bench reads the time constant from that difference.

| Figure | tt |
|---|---|
| Frequency at codes 0, 31, 32, 33, 63 | 2.2148, 2.4402, 2.4490, 2.4566, 2.7367 GHz |
| Step around code 32, (f33 − f31)/2 over f32 | +0.335% a code |
| Mean step from code 0 to 63 | +0.338% a code |
| Time constant, 32 to 33 (63% point, and 86% point over 2) | 50.5 us, 50.7 us |
| Share of the step reached 1 us after it, 32 to 33 | 2.3% |
| Time constant, 56 to 57 (63% point, and 86% point over 2) | 45.6 us, 48.3 us |
| Share of the step reached 1 us after it, 56 to 57 | 8.3% |

The same bench on the unfiltered DAC gave 2.4411, 2.4501, 2.4577 and 2.7392 GHz at codes 31, 32, 33 and 63 (its window was too short for code 0), a step of 0.339% a code. The filter therefore moved the step by 1.2% of itself and the frequency at code 32 by 0.04%.

A higher code raises the frequency. The step is larger than the 0.25% a code that the DAC was sized for, so the model takes the bench's figure (ctr_step), and the range from code 0 to code 63 is −9.6% to +11.7% of the frequency at code 32. A slow pole alone would reach 2.0% in 1 us, so about 0.3% of a step passes at once from code 32 and about 6% from code 56, where the diode currents are 56 and 8 units. The bench took 125 s of CPU at tt.
