.subckt volute_pll vcc vdd vss ref pd hold freeze band0 band1 band2 band3 band4 ctr0 ctr1 ctr2 ctr3
+ ctr4 ctr5 icp0 icp1 icp2 icp3 div0 div1 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1
+ trimq2 trimq3 trimq4 trimq5 qen byp fb low high wide dutyi dutyq ip in qp qn

* BIAS
xbias vcc vdd vss pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi vp_bias

* PHASE DETECTOR, PUMP, FILTER
xpfd vdd vss ref fb hold freeze up upb dn dnb wide refout vp_pfd
xcp vdd vss up upb dn dnb hold icp0 icp1 icp2 icp3 vmid ibcp vctrl vp_cp
xlpf vctrl vss vp_lpf
xvmon vdd vss vctrl vlo vhi ibvm low high vp_vmon

* OSCILLATOR
xvi vcc vdd vss vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn vp_vi
xring vcc vdd vss vbn sp sn band0 band1 band2 band3 band4 c0p c0n c1p c1n c2p c2n c3p c3n e0p
+ e0n e1p e1n e2p e2n e3p e3n vp_ring

* FEEDBACK DIVIDER
xdiv4 vcc vss vbn e1p e1n div4p div4n vp_div4
xc2c vcc vdd vss vbn div4p div4n clk vp_c2c
xtspc vdd vss clk div0 div1 fb vp_tspc

* stage 3 sees the divider's load through an identical dummy
xdummy vcc vss vbn e3p e3n dummyp dummyn vp_div4

* OUTPUTS
xobuf vcc vdd vss vbn c0p c0n c2p c2n refout trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0
+ trimq1 trimq2 trimq3 trimq4 trimq5 qen byp ip in qp qn vp_obuf
xduty vcc vdd vss vbn ibdt ip in qp qn dutyi dutyq vp_duty

* WIRE ESTIMATES
xw_ref ref vss cparasitic c=10f ; pin to the PFD receiver, as fb
xw_refout refout vss cparasitic c=25f ; PFD tap to both selectors
xw_fb fb vss cparasitic c=10f
xw_up up vss cparasitic c=5f
xw_upb upb vss cparasitic c=5f
xw_dn dn vss cparasitic c=5f
xw_dnb dnb vss cparasitic c=5f
xw_vctrl vctrl vss cparasitic c=25f ; pump to V-to-I and monitor
xw_sp sp vss cparasitic c=10f ; V-to-I to the ring's edge
xw_sn sn vss cparasitic c=10f
xw_vbn vbn vss cparasitic c=60f ; runs to every CML block
xw_vmid vmid vss cparasitic c=15f
xw_vlo vlo vss cparasitic c=10f
xw_vhi vhi vss cparasitic c=10f
xw_ibcp ibcp vss cparasitic c=10f
xw_ibvm ibvm vss cparasitic c=10f
xw_ibdt ibdt vss cparasitic c=10f
xw_ibvi ibvi vss cparasitic c=10f
* The ring's own wiring is in its extracted netlist. Only the routes from its edge remain:
* the I and Q collectors to the output buffer and the stage 1 and 3 taps to both dividers.
xw_c0p c0p vss cparasitic c=15f
xw_c0n c0n vss cparasitic c=15f
xw_c2p c2p vss cparasitic c=15f
xw_c2n c2n vss cparasitic c=15f
xw_e1p e1p vss cparasitic c=15f
xw_e1n e1n vss cparasitic c=15f
xw_e3p e3p vss cparasitic c=15f
xw_e3n e3n vss cparasitic c=15f
xw_div4p div4p vss cparasitic c=10f
xw_div4n div4n vss cparasitic c=10f
xw_clk clk vss cparasitic c=10f
xw_ip ip vss cparasitic c=10f
xw_in in vss cparasitic c=10f
xw_qp qp vss cparasitic c=10f
xw_qn qn vss cparasitic c=10f
.ends volute_pll
