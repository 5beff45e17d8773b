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
rx x vss 1g
ry y vss 1g
bx vss x i = {cq}*1e9*v(omega)*(-v(y) + 0.2*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by vss y i = {cq}*1e9*v(omega)*(v(x) + 0.2*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
.ic v(x)=1 v(y)=0

* stage k lags stage k-1 by 45 degrees
b0p ic0p vss v = v(vcc) - 0.125 + 0.125*tanh(4*v(x))
b0n ic0n vss v = v(vcc) - 0.125 - 0.125*tanh(4*v(x))
b1p ic1p vss v = v(vcc) - 0.125 + 0.125*tanh(4*(0.7071*v(x) + 0.7071*v(y)))
b1n ic1n vss v = v(vcc) - 0.125 - 0.125*tanh(4*(0.7071*v(x) + 0.7071*v(y)))
b2p ic2p vss v = v(vcc) - 0.125 + 0.125*tanh(4*v(y))
b2n ic2n vss v = v(vcc) - 0.125 - 0.125*tanh(4*v(y))
b3p ic3p vss v = v(vcc) - 0.125 + 0.125*tanh(4*(-0.7071*v(x) + 0.7071*v(y)))
b3n ic3n vss v = v(vcc) - 0.125 - 0.125*tanh(4*(-0.7071*v(x) + 0.7071*v(y)))
bf0p ie0p vss v = v(ic0p) - 0.85
bf0n ie0n vss v = v(ic0n) - 0.85
bf1p ie1p vss v = v(ic1p) - 0.85
bf1n ie1n vss v = v(ic1n) - 0.85
bf2p ie2p vss v = v(ic2p) - 0.85
bf2n ie2n vss v = v(ic2n) - 0.85
bf3p ie3p vss v = v(ic3p) - 0.85
bf3n ie3n vss v = v(ic3n) - 0.85
* source resistances of the collectors and followers
rc0p ic0p c0p 125
re0p ie0p e0p 30
rc0n ic0n c0n 125
re0n ie0n e0n 30
rc1p ic1p c1p 125
re1p ie1p e1p 30
rc1n ic1n c1n 125
re1n ie1n e1n 30
rc2p ic2p c2p 125
re2p ie2p e2p 30
rc2n ic2n c2n 125
re2n ie2n e2n 30
rc3p ic3p c3p 125
re3p ie3p e3p 30
rc3n ic3n c3n 125
re3n ie3n e3n 30
.ends vp_ring
