* bench-only stand-in, not part of the IP; pairs with the vp_vi stand-in
.subckt vp_ring vcc vdd vss vbn sp sn band0 band1 band2 band3 band4
+ c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n
.param level=0.6 f0=4.2e9 step=0.04 cq=1p
bcode code vss v = (v(band0) > level) + 2*(v(band1) > level) + 4*(v(band2) > level)
+ + 8*(v(band3) > level) + 16*(v(band4) > level)
bomega omega vss v = 2*3.14159265358979*f0/(1 + step*v(code)) * exp(2.5*v(sp, sn)) / 1e9
rcode code vss 1meg
romega omega vss 1meg

* quadrature oscillator with amplitude held at one
cx x vss {cq}
cy y vss {cq}
bx vss x i = {cq}*1e9*v(omega)*(-v(y) + 0.2*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by vss y i = {cq}*1e9*v(omega)*(v(x) + 0.2*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
.ic v(x)=1 v(y)=0

* stage k lags stage k-1 by 45 degrees
b0p c0p vss v = v(vcc) - 0.125 + 0.125*tanh(4*v(x))
b0n c0n vss v = v(vcc) - 0.125 - 0.125*tanh(4*v(x))
b1p c1p vss v = v(vcc) - 0.125 + 0.125*tanh(4*(0.7071*v(x) + 0.7071*v(y)))
b1n c1n vss v = v(vcc) - 0.125 - 0.125*tanh(4*(0.7071*v(x) + 0.7071*v(y)))
b2p c2p vss v = v(vcc) - 0.125 + 0.125*tanh(4*v(y))
b2n c2n vss v = v(vcc) - 0.125 - 0.125*tanh(4*v(y))
b3p c3p vss v = v(vcc) - 0.125 + 0.125*tanh(4*(-0.7071*v(x) + 0.7071*v(y)))
b3n c3n vss v = v(vcc) - 0.125 - 0.125*tanh(4*(-0.7071*v(x) + 0.7071*v(y)))
e0p e0p vss c0p vss 1
e0n e0n vss c0n vss 1
e1p e1p vss c1p vss 1
e1n e1n vss c1n vss 1
e2p e2p vss c2p vss 1
e2n e2n vss c2n vss 1
e3p e3p vss c3p vss 1
e3n e3n vss c3n vss 1
.ends vp_ring
