.subckt vp_c2c vcc vdd vss vbn inp inn out

* FOLLOWERS
xqfp vcc inp fp vss npn13G2 Nx=1
xqfn vcc inn fn vss npn13G2 Nx=1
xrfp fp vss vss rppd w=0.5u l=19.5u ; 10 kOhm, 0.16 mA follower
xrfn fn vss vss rppd w=0.5u l=19.5u

* COUPLING
xcp fp gp cap_cmim w=6.3u l=6.3u
xcn fn gn cap_cmim w=6.3u l=6.3u
xrbp gp vb vss rppd w=0.5u l=19.2u
xrbn gn vb vss rppd w=0.5u l=19.2u

* TRIP POINT REPLICA
xmbn vb vb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbp vb vb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb vb vss cap_cmim w=5u l=5u

* FIRST INVERTERS
xmap a1 gp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xman a1 gp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp1 b1 gn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbn1 b1 gn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND INVERTERS
xmap2 a2 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xman2 a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp2 b2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbn2 b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmxa a2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxb a2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmxc b2 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxd b2 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xca2 a2 vss cap_cmim w=2.2u l=2.2u
xcb2 b2 vss cap_cmim w=2.2u l=2.2u

* OUTPUT
xmon out b2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmop out b2 vdd vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xmdn dum a2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmdp dum a2 vdd vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
xcdum dum vss cap_cmim w=4u l=4u ; the clock wire and the counter input, so dum swings as out does

.ends vp_c2c
