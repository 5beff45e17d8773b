* bench-only stand-in, not part of the IP
.subckt vp_duty vcc vdd vss vbn ibdt ip in qp qn dutyi dutyq
rdutyi dutyi vss 1meg
rdutyq dutyq vss 1meg
rbias vdd ibdt 20k
.ends vp_duty
