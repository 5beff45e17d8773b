# Kvco/f over corners

The split of each ring tail is set by the ratio of the currents in the two translinear loads of vp_vi, and that ratio moves with vctrl by the pair's differential current (an rppd current) over the loads' sum (a current from ibvi). Kvco/f is the product of that ratio's slope and the ring's own slope of log frequency with the split.

## First runs
The vco bench with the first design (steering pair Nx=2, loads without resistors) and the stand-ins as first written (ideal 100 uA into ibvi, ideal 0.5 mA into the vbn diode) gave these schematic figures for Kvco/f in bands 0, 16 and 31, with vctrl stepped and each point read 8 to 12 ns after its step:

| Corner | Band 0 | Band 16 | Band 31 |
|---|---|---|---|
| tt | 0.221 | 0.233 | 0.234 |
| slow | 0.179 | 0.191 | 0.193 |
| fast | 0.259 | 0.274 | 0.277 |

The highest is 1.55 times the lowest, which no centre fits within 15%. Two causes were separated with DC sweeps of the split and with the bench.

- An ideal 100 uA into ibvi makes the slope of the split vary as 1/R with the rppd corner (±11% at slow and fast). The bias block makes ibvi and the 0.5 mA of vbn from a bandgap voltage over rppd, so in the loop the product of current and resistance is fixed. The stand-ins now scale with the corner's rppd sheet resistance and temperature coefficient, as the bias block's currents do. With that change the ratio fell to 1.30.
- The ring's own slope of log frequency with the split falls with temperature (7% lower at slow and 8% higher at fast than at tt) and is about 5% lower in band 0, where intrinsic delays weigh more than the bank.

## Fix
The steering pairs became Nx=1 with 20 Ohm of rppd in each emitter, while the V-to-I loads stay plain diodes. The ohmic drop of the steering pair is a fixed voltage per current, against a thermal voltage that grows with temperature, so the gain of the split rises with temperature and offsets the ring's fall. The degeneration resistor of the pair was then lowered to recentre Kvco/f, and the DAC reference raised to keep its step near 0.25% a code. The step as measured on the circuit is 0.34% a code (doc/notes/vi-dac-filter.md).
