* bench-only stand-in, not part of the IP
.subckt vp_vmon vdd vss vctrl vlo vhi ibvm low high
blow low vss v = 1.2 * (v(vctrl) < v(vlo))
bhigh high vss v = 1.2 * (v(vctrl) > v(vhi))
rbias vdd ibvm 20k
.ends vp_vmon
