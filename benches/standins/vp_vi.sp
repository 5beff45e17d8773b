* bench-only stand-in, not part of the IP; pairs with the vp_ring stand-in
.subckt vp_vi vcc vdd vss vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn
.param level=0.6
bcode code vss v = (v(ctr0) > level) + 2*(v(ctr1) > level) + 4*(v(ctr2) > level)
+ + 8*(v(ctr3) > level) + 16*(v(ctr4) > level) + 32*(v(ctr5) > level)
bsp sp vss v = 1.5 + 0.05*(v(vctrl) - v(vmid)) + 0.0005*(v(code) - 32)
bsn sn vss v = 1.5 - 0.05*(v(vctrl) - v(vmid)) - 0.0005*(v(code) - 32)
rcode code vss 1meg
rbias vcc ibvi 10k
.ends vp_vi
