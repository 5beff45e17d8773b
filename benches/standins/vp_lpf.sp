* bench-only stand-in, not part of the IP
.subckt vp_lpf vctrl vss
r1 vctrl zero 10k
c1 zero vss 28p
c2 vctrl vss 0.9p
.ends vp_lpf
