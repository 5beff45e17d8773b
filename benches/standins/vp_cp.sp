* bench-only stand-in, not part of the IP
.subckt vp_cp vdd vss up upb dn dnb hold icp0 icp1 icp2 icp3 vmid ibcp vctrl
.param level=0.6 sharp=40
bcode code 0 v = (v(icp0) > level) + 2*(v(icp1) > level) + 4*(v(icp2) > level) + 8*(v(icp3) > level)
bpump vss vctrl i = (40u + 6u*v(code)) * (1 - (v(hold) > level)) *
+ (0.5*(1 + tanh(sharp*(v(up) - level))) - 0.5*(1 + tanh(sharp*(v(dn) - level))))
bhold vctrl vmid i = (v(hold) > level) * (v(vctrl) - v(vmid)) / 2k
rcode code 0 1meg
rbias vdd ibcp 20k
.ends vp_cp
