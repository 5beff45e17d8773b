* bench-only stand-in, not part of the IP
.subckt vp_obuf vcc vdd vss vbn cip cin cqp cqn ref trimi0 trimi1 trimi2 trimi3 trimi4 trimi5
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 qen byp ip in qp qn
cip cip vss 20f
cin cin vss 20f
cqp cqp vss 20f
cqn cqn vss 20f
eip ip vss cip vss 1
ein in vss cin vss 1
eqp qp vss cqp vss 1
eqn qn vss cqn vss 1
.ends vp_obuf
