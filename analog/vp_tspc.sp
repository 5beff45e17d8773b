.subckt vp_tspc_flop vdd vss ck ckb d q qb

* MASTER
xminn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xminp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmbn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmmbp mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcmb mb vss cap_cmim w=1.14u l=1.14u
xmmfn mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; feedback only, loses to the input gate
xmmfp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmf mf vss cap_cmim w=1.53u l=1.53u
xmholdn mf ck m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmholdp mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* SLAVE
xmpassn mb ck qb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpassp mb ckb qb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqp q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcq q vss cap_cmim w=1.14u l=1.14u
xmsfn sf q vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsfp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcsf sf vss cap_cmim w=1.53u l=1.53u
xmkeepn sf ckb qb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkeepp sf ck qb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends vp_tspc_flop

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
xmt3p1 t3 q3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt3p2 t3 div1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt3n1 t3 q3b t3x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt3n2 t3x div1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt3t t3x div1b zt vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xct3 t3 vss cap_cmim w=1.14u l=1.14u
xmt4p1 t4 q4b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt4p2 t4 nsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt4n1 t4 q4b t4x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt4n2 t4x nsel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmt4t t4x nsel zt vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xct4 t4 vss cap_cmim w=1.14u l=1.14u
xmd1p1 d1 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1p2 d1 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1n1 d1 t4 d1x vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1n2 d1x t3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
xcc13 c13 vss cap_cmim w=1.6u l=1.6u
xcc13x c13x vss cap_cmim w=2.2u l=2.2u
xmd3bp1 d3b c13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd3bp2 d3b q2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3bn1 d3b c13 d3bx vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd3bn2 d3bx q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd3bt d3bx q2b d3b vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcd3b d3b vss cap_cmim w=1.14u l=1.14u
xmd3n d3 d3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd3p d3 d3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd3 d3 vss cap_cmim w=1.14u l=1.14u

* FLOPS
* Each flop is a static master-slave pair of transmission-gate latches, so every node is driven
* in both clock phases. The slave storage node (qb) holds the complement of the output.
xflop1 vdd vss ck ckb d1 q1 q1b vp_tspc_flop
xflop2 vdd vss ck ckb q1 q2 q2b vp_tspc_flop
xflop3 vdd vss ck ckb d3 q3 q3b vp_tspc_flop
xflop4 vdd vss ck ckb q3 q4 q4b vp_tspc_flop

* The storage nodes that drive gates outside their flop carry their own cap_cmim. q2b has none,
* because it gates the d3bx tie and must switch ahead of q2.
xcq1b q1b vss cap_cmim w=1.14u l=1.14u
xcq3b q3b vss cap_cmim w=1.14u l=1.14u
xcq4b q4b vss cap_cmim w=1.14u l=1.14u

* OUTPUT
* fb follows the first flop alone, so its rising edge keeps one delay from the clock edge.
xmfbn fb q1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmfbp fb q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends vp_tspc
