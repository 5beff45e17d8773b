* bench-only stand-in, not part of the IP
.subckt vp_c2c vcc vdd vss vbn inp inn out
bout out vss v = 0.6 + 0.6*tanh(40*v(inp, inn))
.ends vp_c2c
