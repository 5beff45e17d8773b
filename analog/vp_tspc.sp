.subckt vp_tspc vdd vss clk div0 div1 fb

* RATIO DECODE
xmdiv1bn div1b div1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdiv1bp div1b div1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmseln1 sel div0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmseln2 sel div1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmselp1 selx div0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmselp2 sel div1 selx vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnseln nsel sel vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnselp nsel sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* TIE LEVEL
* zt sits one threshold below vdd. Stack nodes that would float while their bottom input is low
* are tied to it, so they never float and never sit at vdd, where the NMOS above them would start
* late.
xmztf vdd vdd zt vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmztb zt vdd vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xczt zt vss cap_cmim w=1.29u l=1.29u

* CLOCK
* The clock enters through rppd, which slows the edge that reaches the first inverter. ck
* passes through a transmission gate so that its edges line up with those of ckb.
xcclk clk vss cap_cmim w=2.58u l=2.58u
xrclk clk clkf vss rppd w=0.5u l=11.54u
xmckbn ckb clkf vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmckbp ckb clkf vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcckb ckb vss cap_cmim w=1.63u l=1.63u
xmckdn clkf vdd ck vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmckdp clkf vss ck vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xcck ck vss cap_cmim w=1.63u l=1.63u

* FEEDBACK
* d1 = !((q3 | div1) & (q4 | sel)) closes the ring after q3 for 6, after q4 for 8, and on q3
* and q4 together for 7.
xmt3p1 t3 q3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt3p2 t3 div1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt3n1 t3 q3b t3x vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt3n2 t3x div1b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xct3 t3 vss cap_cmim w=1.14u l=1.14u
xmt4p1 t4 q4b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt4p2 t4 nsel vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt4n1 t4 q4b t4x vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmt4n2 t4x nsel vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xct4 t4 vss cap_cmim w=1.14u l=1.14u
xmd1p1 d1 t4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd1p2 d1 t3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd1n1 d1 t4 d1x vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd1n2 d1x t3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd1t d1x t3 zt vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcd1 d1 vss cap_cmim w=1.14u l=1.14u
xcd1x d1x vss cap_cmim w=1.14u l=1.14u

* THIRD STAGE
* The third flop takes q2 & (q1 | q3), so that a counter that powers up outside its cycle falls
* back into it. d3bx is tied to d3b through an NMOS gated by q2b, which switches one inverter
* ahead of q2.
xmc13p1 c13 q3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc13p2 c13 q1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc13n1 c13 q3b c13x vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc13n2 c13x q1b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmc13t c13x q1b zt vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcc13 c13 vss cap_cmim w=1.14u l=1.14u
xcc13x c13x vss cap_cmim w=1.14u l=1.14u
xmd3bp1 d3b c13 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3bp2 d3b q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3bn1 d3b c13 d3bx vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3bn2 d3bx q2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3bt d3bx q2b d3b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcd3b d3b vss cap_cmim w=1.14u l=1.14u
xmd3n d3 d3b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3p d3 d3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd3 d3 vss cap_cmim w=1.14u l=1.14u

* FLOP 1
* Each flop is a static master-slave pair of transmission-gate latches on ck and ckb, so every
* node is driven in both clock phases. Every node driven by a gate carries a cap_cmim that slows
* its edges, because the kick that a gate edge couples into the next node grows with the edge
* rate, and at the fast corner a node may leave the rails by only 40 mV. The slave storage node
* (q1b) holds the complement of the output.
xmin1n d1 ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin1p d1 ck m1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb1n mb1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb1p mb1 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcmb1 mb1 vss cap_cmim w=1.14u l=1.14u
xmmf1n mf1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmf1p mf1 mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmf1 mf1 vss cap_cmim w=1.53u l=1.53u
xmhold1n mf1 ck m1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmhold1p mf1 ckb m1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpass1n mb1 ck q1b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpass1p mb1 ckb q1b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq1n q1 q1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq1p q1 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcq1 q1 vss cap_cmim w=1.14u l=1.14u
xmsf1n sf1 q1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsf1p sf1 q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsf1 sf1 vss cap_cmim w=1.53u l=1.53u
xmkeep1n sf1 ckb q1b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkeep1p sf1 ck q1b vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcq1b q1b vss cap_cmim w=1.14u l=1.14u

* FLOP 2
xmin2n q1 ckb m2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin2p q1 ck m2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb2n mb2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb2p mb2 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcmb2 mb2 vss cap_cmim w=1.14u l=1.14u
xmmf2n mf2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmf2p mf2 mb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmf2 mf2 vss cap_cmim w=1.53u l=1.53u
xmhold2n mf2 ck m2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmhold2p mf2 ckb m2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpass2n mb2 ck q2b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpass2p mb2 ckb q2b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq2n q2 q2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq2p q2 q2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcq2 q2 vss cap_cmim w=1.14u l=1.14u
xmsf2n sf2 q2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsf2p sf2 q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsf2 sf2 vss cap_cmim w=1.53u l=1.53u
xmkeep2n sf2 ckb q2b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkeep2p sf2 ck q2b vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* FLOP 3
xmin3n d3 ckb m3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin3p d3 ck m3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb3n mb3 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb3p mb3 m3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcmb3 mb3 vss cap_cmim w=1.14u l=1.14u
xmmf3n mf3 mb3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmf3p mf3 mb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmf3 mf3 vss cap_cmim w=1.53u l=1.53u
xmhold3n mf3 ck m3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmhold3p mf3 ckb m3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpass3n mb3 ck q3b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpass3p mb3 ckb q3b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq3n q3 q3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq3p q3 q3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcq3 q3 vss cap_cmim w=1.14u l=1.14u
xmsf3n sf3 q3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsf3p sf3 q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsf3 sf3 vss cap_cmim w=1.53u l=1.53u
xmkeep3n sf3 ckb q3b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkeep3p sf3 ck q3b vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcq3b q3b vss cap_cmim w=1.14u l=1.14u

* FLOP 4
xmin4n q3 ckb m4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin4p q3 ck m4 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb4n mb4 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmb4p mb4 m4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcmb4 mb4 vss cap_cmim w=1.14u l=1.14u
xmmf4n mf4 mb4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmmf4p mf4 mb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmf4 mf4 vss cap_cmim w=1.53u l=1.53u
xmhold4n mf4 ck m4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmhold4p mf4 ckb m4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpass4n mb4 ck q4b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpass4p mb4 ckb q4b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq4n q4 q4b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmq4p q4 q4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcq4 q4 vss cap_cmim w=1.14u l=1.14u
xmsf4n sf4 q4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsf4p sf4 q4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsf4 sf4 vss cap_cmim w=1.53u l=1.53u
xmkeep4n sf4 ckb q4b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkeep4p sf4 ck q4b vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcq4b q4b vss cap_cmim w=1.14u l=1.14u

* OUTPUT
* fb follows the first flop alone, so its rising edge keeps one delay from the clock edge.
xmfbn fb q1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmfbp fb q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends vp_tspc
