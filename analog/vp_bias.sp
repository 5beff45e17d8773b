.subckt vp_bias vcc vdd vss pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi

* POWER-DOWN LEVEL SHIFT
* pd drives sg13_hv gates directly, so vdd is not used inside the block.
xlsup enable vss vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 2 uA pull-up, drawn only in power-down
xlsdn enable pd vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoff pgate enable vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoffamp amp_out pd vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffx ref_x pd vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoffvbn vbn pd vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xoffsink sink_base pd vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffvi vi_base pd vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* START-UP
* The core also balances with both diodes off and only the resistors conducting.
* The kick pulls the mirror gate down until vbg passes about 0.7 V, which it
* reaches only with the core diodes on.
xkickup kick vss vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkicksense kick vbg vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick pgate kick vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 85 uA while vbg is low
xoffkick kick pd vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MIRROR
xpdiode pgate pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 20 uA unit
xpa core_a pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xpb core_b pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* CORE
xq1 core_a core_a vss vss npn13G2 Nx=1
xq2 core_r core_r vss vss npn13G2 Nx=8 ; 54 mV of delta Vbe
xr1 core_b core_r vss rppd w=1u l=33.4u b=0 ; sets the zero temperature coefficient
xr2a core_a vss vss rppd w=1u l=199.2u b=0 ; 20 uA unit at 1.03 V
xr2b core_b vss vss rppd w=1u l=199.2u b=0

* AMPLIFIER
xptail amp_tail pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrsa amp_tail amp_sa vss rppd w=1u l=80u b=0
xrsb amp_tail amp_sb vss rppd w=1u l=80u b=0
xin1 amp_mirror core_a amp_sa amp_sa sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xin2 amp_out core_b amp_sb amp_sb sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload1 amp_mirror amp_mirror vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload2 amp_out amp_mirror vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpass pgate amp_out vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcc amp_out vss cap_cmim w=28u l=28u ; dominant pole of the core loop

* TAIL BIAS
xpvbn ref_x pgate vcc vcc sg13_hv_pmos w=500u l=2u ng=1 as=170p ad=170p ps=1000.68u pd=1000.68u ; 0.5 mA
* The reference collector sits about 0.15 V above vbn, out of saturation. A reference held in
* saturation, even at the ring tails' own Vbc, stopped whole-deck runs with 'timestep too small'.
xrshift ref_x ref_y vss rppd w=2u l=10.6u b=0 ; 1.45 kOhm drops about 0.73 V of the follower's 0.88 V Vgs
xqref ref_y vbn ref_e vss npn13G2 Nx=1
xrref ref_e vss vss rppd w=10u l=3.58u b=0 ; 100 Ohm
xfollow vcc ref_x vbn vss sg13_hv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
xrbleed vbn vss vss rppd w=1u l=35u b=0 ; about 100 uA of follower bias
xcx ref_x vss cap_cmim w=58u l=58u ; dominant pole of the vbn loop

* WINDOW LEVELS
xpstring vbg pgate vcc vcc sg13_hv_pmos w=80u l=2u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; 80 uA
xrtop vbg vhi vss rppd w=1u l=15.7u b=0
xra vhi vmid vss rppd w=1u l=5.73u b=0
xrb vmid vlo vss rppd w=1u l=5.73u b=0
xrc vlo vss vss rppd w=1u l=21.35u b=0
xcmid vmid vss cap_cmim w=50u l=50u ; supplies the hold switch's first charge

* SINKS
xpsink sink_base pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xqs1 sink_base sink_base sink_e1 vss npn13G2 Nx=1
xrs1 sink_e1 vss vss rppd w=1u l=38u b=0 ; 50 mV at 5 uA
xqs2 sink_base sink_base sink_e2 vss npn13G2 Nx=1
xrs2 sink_e2 vss vss rppd w=1u l=38u b=0
xqs3 sink_base sink_base sink_e3 vss npn13G2 Nx=1
xrs3 sink_e3 vss vss rppd w=1u l=38u b=0
xqs4 sink_base sink_base sink_e4 vss npn13G2 Nx=1
xrs4 sink_e4 vss vss rppd w=1u l=38u b=0
xqcp1 ibcp sink_base cp_e1 vss npn13G2 Nx=1
xrcp1 cp_e1 vss vss rppd w=1u l=38u b=0
xqcp2 ibcp sink_base cp_e2 vss npn13G2 Nx=1
xrcp2 cp_e2 vss vss rppd w=1u l=38u b=0
xqvm ibvm sink_base vm_e vss npn13G2 Nx=1
xrvm vm_e vss vss rppd w=1u l=38u b=0
xqdt ibdt sink_base dt_e vss npn13G2 Nx=1
xrdt dt_e vss vss rppd w=1u l=38u b=0

* V-TO-I SINK
xpvi vi_base pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 20 uA
xqvr vi_base vi_base vi_re vss npn13G2 Nx=1
xrvr vi_re vss vss rppd w=1u l=9.3u b=0 ; 50 mV at 20 uA
xqvi vi_col vi_base vi_e vss npn13G2 Nx=5
xrvi vi_e vss vss rppd w=5u l=9.3u b=0
xcasc ibvi casc_gate vi_col vss sg13_hv_nmos w=100u l=1u ng=1 as=34p ad=34p ps=200.68u pd=200.68u
xpcasc casc_gate pgate vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA
xcrep casc_gate casc_gate casc_src vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcrep casc_src vss vss rppd w=1u l=130u b=0 ; cascode source near 0.33 V

.ends vp_bias
