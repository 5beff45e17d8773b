# V-to-I: why the pair is folded

## What failed
The first vp_vi loaded the sg13_hv_pmos pair directly with the diode-connected npn13G2 at sp and sn. Those nodes must sit one Vbe above the ring's steering emitters, which need about 0.45 V so that the 2 mA tails keep 0.35 V or more across them. That puts sp and sn at 1.25 V at 27 °C and 1.37 V at −40 °C.

A DC sweep of the pair alone at tt (20 um / 1 um, 80 uA, bulk tied to source) showed that the source moves by less than 5 mV while the drain stays below 1.1 V, by 30 mV at 1.2 V and by 80 mV at 1.3 V, with the gate at 0.3 V. With the drain at sp, the side whose gate is at vctrl leaves saturation in the lower third of the window, and Kvco collapses there. A lower sp would starve the ring tails.

## Fix
The pair now drains into two diode-connected npn13G2 with 2 kOhm emitter rppd, one Vbe above ground (0.75 to 0.95 V), where it stays saturated down to vctrl = 0.3 V. Two npn13G2 mirrors take the pair currents out of sp and sn, which are fed from vcc by sg13_hv_pmos mirrors of ibvi (200 uA and 110 uA). The translinear loads at sp and sn therefore carry the fixed currents less the pair currents, and their ratio is still a ratio of rppd currents. The extra branches bring the V-to-I supply current to 0.52 mA at tt, within its 0.6 mA budget.
