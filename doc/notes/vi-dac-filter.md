# Centring DAC filter

The centring DAC of vp_vi moves 0.5 uA units between two nodes, and a code step must reach the ring slowly enough for the loop to follow it. We filter the DAC's output with a time constant of at least 40 us at every corner.

## Circuit
The six binary NMOS units and the fixed unit of code 32 no longer sink from sp and sn. They sink from two diode-connected sg13_hv_pmos (dp and dn), and two matched sg13_hv_pmos mirrors return the currents to the translinear loads, dn into sp and dp into sn. Each mirror gate is fed from its diode through 2.5 MOhm of rppd, and 10 pF of cap_cmim sits across the two gates.

- The DC transfer of the DAC is kept. A sink of I from sn and a source of I into sp change the load ratio in the same direction, and each fixed source (xmfp, xmfn) is 6.42 um narrower, the width of the DAC's full scale (64 units) in the ibvi mirror, so that the currents into sp and sn at every code equal those of the unfiltered DAC.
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
