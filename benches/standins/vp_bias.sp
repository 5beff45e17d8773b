* bench-only stand-in, not part of the IP
.subckt vp_bias vcc vdd vss pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi
iref vcc diode 0.5m
xdiode diode diode emitter vss npn13G2 Nx=1
xdegeneration emitter vss vss rppd w=5u l=1.7u
ebuffer vbn vss diode vss 1
vmid vmid vss 0.575
vlo vlo vss 0.45
vhi vhi vss 0.70
icp ibcp vss 10u
ivm ibvm vss 5u
idt ibdt vss 5u
ivi ibvi vss 100u
.ends vp_bias
