.subckt vp_lpf vctrl vss

* ZERO
xr1 vctrl zero vss rppd w=1u l=38.7u ; 10 kOhm
xc1a zero vss cap_cmim w=68.3u l=68.3u
xc1b zero vss cap_cmim w=68.3u l=68.3u
xc1c zero vss cap_cmim w=68.3u l=68.3u
xc1d zero vss cap_cmim w=68.3u l=68.3u

* RIPPLE POLE
xc2 vctrl vss cap_cmim w=24.4u l=24.4u

.ends vp_lpf
