.subckt vp_ring vcc vdd vss vbn sp sn band0 band1 band2 band3 band4 c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n

* STAGE 0
* Stage 3 closes the ring with a crossover into stage 0.
xrl0p vcc c0p vss rppd w=4u l=1.65u ; 125 Ohm, 250 mV swing at 2 mA
xrl0n vcc c0n vss rppd w=4u l=1.65u
xqi0p c0n c3n a0 vss npn13G2 Nx=1
xqi0n c0p c3p a0 vss npn13G2 Nx=1
xql0p c0n c0p l0 vss npn13G2 Nx=1
xql0n c0p c0n l0 vss npn13G2 Nx=1
* The steering pair is Nx=1 with 20 Ohm in each emitter. Its ohmic drop, which the
* V-to-I loads do not copy, raises the gain of the split with temperature and offsets the fall
* of Kvco/f that the ring alone shows at 125 C.
xqs0p a0 sp u0p vss npn13G2 Nx=1
xqs0n l0 sn u0n vss npn13G2 Nx=1
xrv0p u0p t0 vss rppd w=10u l=0.5u
xrv0n u0n t0 vss rppd w=10u l=0.5u
xqt0 t0 vbn s0 vss npn13G2 Nx=4 ; 2 mA tail
xrt0 s0 vss vss rppd w=12u l=0.89u ; 25 Ohm, 50 mV
xqe0p vcc c0p e0p vss npn13G2 Nx=1
xrs0p e0p f0p vss rppd w=1u l=3.6u ; 1 kOhm drops 0.4 V, so the sink stays below 1.5 V
xqd0p f0p vbn d0p vss npn13G2 Nx=1 ; 0.4 mA
xrd0p d0p vss vss rppd w=2u l=0.81u ; 140 Ohm
xqe0n vcc c0n e0n vss npn13G2 Nx=1
xrs0n e0n f0n vss rppd w=1u l=3.6u
xqd0n f0n vbn d0n vss npn13G2 Nx=1
xrd0n d0n vss vss rppd w=2u l=0.81u

* BANK 0
xcf0p c0p vss cap_cmim w=7.48u l=7.48u ; fixed, trimmed after extraction
xcf0n c0n vss cap_cmim w=7.48u l=7.48u
xc0p0 c0p m0p0 cap_cmim w=2.5u l=2.5u ; unit sets the 3.4% top step
xc0n0 c0n m0n0 cap_cmim w=2.5u l=2.5u
xm0b0 m0p0 band0 m0n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one switch across the pair halves its resistance
xrb0p0 m0p0 vss vss rppd w=0.5u l=57u ; 30 kOhm bleed
xrb0n0 m0n0 vss vss rppd w=0.5u l=57u
xc0p1 c0p m0p1 cap_cmim w=3.54u l=3.54u
xc0n1 c0n m0n1 cap_cmim w=3.54u l=3.54u
xm0b1 m0p1 band1 m0n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb0p1 m0p1 vss vss rppd w=0.5u l=57u
xrb0n1 m0n1 vss vss rppd w=0.5u l=57u
xc0p2 c0p m0p2 cap_cmim w=5u l=5u
xc0n2 c0n m0n2 cap_cmim w=5u l=5u
xm0b2 m0p2 band2 m0n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb0p2 m0p2 vss vss rppd w=0.5u l=57u
xrb0n2 m0n2 vss vss rppd w=0.5u l=57u
xc0p3 c0p m0p3 cap_cmim w=7.07u l=7.07u
xc0n3 c0n m0n3 cap_cmim w=7.07u l=7.07u
xm0b3 m0p3 band3 m0n3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb0p3 m0p3 vss vss rppd w=0.5u l=57u
xrb0n3 m0n3 vss vss rppd w=0.5u l=57u
xc0p4 c0p m0p4 cap_cmim w=10u l=10u
xc0n4 c0n m0n4 cap_cmim w=10u l=10u
xm0b4 m0p4 band4 m0n4 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb0p4 m0p4 vss vss rppd w=0.5u l=57u
xrb0n4 m0n4 vss vss rppd w=0.5u l=57u

* STAGE 1
xrl1p vcc c1p vss rppd w=4u l=1.65u
xrl1n vcc c1n vss rppd w=4u l=1.65u
xqi1p c1n c0p a1 vss npn13G2 Nx=1
xqi1n c1p c0n a1 vss npn13G2 Nx=1
xql1p c1n c1p l1 vss npn13G2 Nx=1
xql1n c1p c1n l1 vss npn13G2 Nx=1
xqs1p a1 sp u1p vss npn13G2 Nx=1
xqs1n l1 sn u1n vss npn13G2 Nx=1
xrv1p u1p t1 vss rppd w=10u l=0.5u
xrv1n u1n t1 vss rppd w=10u l=0.5u
xqt1 t1 vbn s1 vss npn13G2 Nx=4
xrt1 s1 vss vss rppd w=12u l=0.89u
xqe1p vcc c1p e1p vss npn13G2 Nx=1
xrs1p e1p f1p vss rppd w=1u l=3.6u
xqd1p f1p vbn d1p vss npn13G2 Nx=1
xrd1p d1p vss vss rppd w=2u l=0.81u
xqe1n vcc c1n e1n vss npn13G2 Nx=1
xrs1n e1n f1n vss rppd w=1u l=3.6u
xqd1n f1n vbn d1n vss npn13G2 Nx=1
xrd1n d1n vss vss rppd w=2u l=0.81u

* BANK 1
xcf1p c1p vss cap_cmim w=7.48u l=7.48u
xcf1n c1n vss cap_cmim w=7.48u l=7.48u
xc1p0 c1p m1p0 cap_cmim w=2.5u l=2.5u
xc1n0 c1n m1n0 cap_cmim w=2.5u l=2.5u
xm1b0 m1p0 band0 m1n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb1p0 m1p0 vss vss rppd w=0.5u l=57u
xrb1n0 m1n0 vss vss rppd w=0.5u l=57u
xc1p1 c1p m1p1 cap_cmim w=3.54u l=3.54u
xc1n1 c1n m1n1 cap_cmim w=3.54u l=3.54u
xm1b1 m1p1 band1 m1n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb1p1 m1p1 vss vss rppd w=0.5u l=57u
xrb1n1 m1n1 vss vss rppd w=0.5u l=57u
xc1p2 c1p m1p2 cap_cmim w=5u l=5u
xc1n2 c1n m1n2 cap_cmim w=5u l=5u
xm1b2 m1p2 band2 m1n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb1p2 m1p2 vss vss rppd w=0.5u l=57u
xrb1n2 m1n2 vss vss rppd w=0.5u l=57u
xc1p3 c1p m1p3 cap_cmim w=7.07u l=7.07u
xc1n3 c1n m1n3 cap_cmim w=7.07u l=7.07u
xm1b3 m1p3 band3 m1n3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb1p3 m1p3 vss vss rppd w=0.5u l=57u
xrb1n3 m1n3 vss vss rppd w=0.5u l=57u
xc1p4 c1p m1p4 cap_cmim w=10u l=10u
xc1n4 c1n m1n4 cap_cmim w=10u l=10u
xm1b4 m1p4 band4 m1n4 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb1p4 m1p4 vss vss rppd w=0.5u l=57u
xrb1n4 m1n4 vss vss rppd w=0.5u l=57u

* STAGE 2
xrl2p vcc c2p vss rppd w=4u l=1.65u
xrl2n vcc c2n vss rppd w=4u l=1.65u
xqi2p c2n c1p a2 vss npn13G2 Nx=1
xqi2n c2p c1n a2 vss npn13G2 Nx=1
xql2p c2n c2p l2 vss npn13G2 Nx=1
xql2n c2p c2n l2 vss npn13G2 Nx=1
xqs2p a2 sp u2p vss npn13G2 Nx=1
xqs2n l2 sn u2n vss npn13G2 Nx=1
xrv2p u2p t2 vss rppd w=10u l=0.5u
xrv2n u2n t2 vss rppd w=10u l=0.5u
xqt2 t2 vbn s2 vss npn13G2 Nx=4
xrt2 s2 vss vss rppd w=12u l=0.89u
xqe2p vcc c2p e2p vss npn13G2 Nx=1
xrs2p e2p f2p vss rppd w=1u l=3.6u
xqd2p f2p vbn d2p vss npn13G2 Nx=1
xrd2p d2p vss vss rppd w=2u l=0.81u
xqe2n vcc c2n e2n vss npn13G2 Nx=1
xrs2n e2n f2n vss rppd w=1u l=3.6u
xqd2n f2n vbn d2n vss npn13G2 Nx=1
xrd2n d2n vss vss rppd w=2u l=0.81u

* BANK 2
xcf2p c2p vss cap_cmim w=7.48u l=7.48u
xcf2n c2n vss cap_cmim w=7.48u l=7.48u
xc2p0 c2p m2p0 cap_cmim w=2.5u l=2.5u
xc2n0 c2n m2n0 cap_cmim w=2.5u l=2.5u
xm2b0 m2p0 band0 m2n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb2p0 m2p0 vss vss rppd w=0.5u l=57u
xrb2n0 m2n0 vss vss rppd w=0.5u l=57u
xc2p1 c2p m2p1 cap_cmim w=3.54u l=3.54u
xc2n1 c2n m2n1 cap_cmim w=3.54u l=3.54u
xm2b1 m2p1 band1 m2n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb2p1 m2p1 vss vss rppd w=0.5u l=57u
xrb2n1 m2n1 vss vss rppd w=0.5u l=57u
xc2p2 c2p m2p2 cap_cmim w=5u l=5u
xc2n2 c2n m2n2 cap_cmim w=5u l=5u
xm2b2 m2p2 band2 m2n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb2p2 m2p2 vss vss rppd w=0.5u l=57u
xrb2n2 m2n2 vss vss rppd w=0.5u l=57u
xc2p3 c2p m2p3 cap_cmim w=7.07u l=7.07u
xc2n3 c2n m2n3 cap_cmim w=7.07u l=7.07u
xm2b3 m2p3 band3 m2n3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb2p3 m2p3 vss vss rppd w=0.5u l=57u
xrb2n3 m2n3 vss vss rppd w=0.5u l=57u
xc2p4 c2p m2p4 cap_cmim w=10u l=10u
xc2n4 c2n m2n4 cap_cmim w=10u l=10u
xm2b4 m2p4 band4 m2n4 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb2p4 m2p4 vss vss rppd w=0.5u l=57u
xrb2n4 m2n4 vss vss rppd w=0.5u l=57u

* STAGE 3
xrl3p vcc c3p vss rppd w=4u l=1.65u
xrl3n vcc c3n vss rppd w=4u l=1.65u
xqi3p c3n c2p a3 vss npn13G2 Nx=1
xqi3n c3p c2n a3 vss npn13G2 Nx=1
xql3p c3n c3p l3 vss npn13G2 Nx=1
xql3n c3p c3n l3 vss npn13G2 Nx=1
xqs3p a3 sp u3p vss npn13G2 Nx=1
xqs3n l3 sn u3n vss npn13G2 Nx=1
xrv3p u3p t3 vss rppd w=10u l=0.5u
xrv3n u3n t3 vss rppd w=10u l=0.5u
xqt3 t3 vbn s3 vss npn13G2 Nx=4
xrt3 s3 vss vss rppd w=12u l=0.89u
xqe3p vcc c3p e3p vss npn13G2 Nx=1
xrs3p e3p f3p vss rppd w=1u l=3.6u
xqd3p f3p vbn d3p vss npn13G2 Nx=1
xrd3p d3p vss vss rppd w=2u l=0.81u
xqe3n vcc c3n e3n vss npn13G2 Nx=1
xrs3n e3n f3n vss rppd w=1u l=3.6u
xqd3n f3n vbn d3n vss npn13G2 Nx=1
xrd3n d3n vss vss rppd w=2u l=0.81u

* BANK 3
xcf3p c3p vss cap_cmim w=7.48u l=7.48u
xcf3n c3n vss cap_cmim w=7.48u l=7.48u
xc3p0 c3p m3p0 cap_cmim w=2.5u l=2.5u
xc3n0 c3n m3n0 cap_cmim w=2.5u l=2.5u
xm3b0 m3p0 band0 m3n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb3p0 m3p0 vss vss rppd w=0.5u l=57u
xrb3n0 m3n0 vss vss rppd w=0.5u l=57u
xc3p1 c3p m3p1 cap_cmim w=3.54u l=3.54u
xc3n1 c3n m3n1 cap_cmim w=3.54u l=3.54u
xm3b1 m3p1 band1 m3n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb3p1 m3p1 vss vss rppd w=0.5u l=57u
xrb3n1 m3n1 vss vss rppd w=0.5u l=57u
xc3p2 c3p m3p2 cap_cmim w=5u l=5u
xc3n2 c3n m3n2 cap_cmim w=5u l=5u
xm3b2 m3p2 band2 m3n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb3p2 m3p2 vss vss rppd w=0.5u l=57u
xrb3n2 m3n2 vss vss rppd w=0.5u l=57u
xc3p3 c3p m3p3 cap_cmim w=7.07u l=7.07u
xc3n3 c3n m3n3 cap_cmim w=7.07u l=7.07u
xm3b3 m3p3 band3 m3n3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb3p3 m3p3 vss vss rppd w=0.5u l=57u
xrb3n3 m3n3 vss vss rppd w=0.5u l=57u
xc3p4 c3p m3p4 cap_cmim w=10u l=10u
xc3n4 c3n m3n4 cap_cmim w=10u l=10u
xm3b4 m3p4 band4 m3n4 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrb3p4 m3p4 vss vss rppd w=0.5u l=57u
xrb3n4 m3n4 vss vss rppd w=0.5u l=57u

* BAND INPUT BLEEDS
xrg0 band0 vss vss rppd w=0.5u l=57u
xrg1 band1 vss vss rppd w=0.5u l=57u
xrg2 band2 vss vss rppd w=0.5u l=57u
xrg3 band3 vss vss rppd w=0.5u l=57u
xrg4 band4 vss vss rppd w=0.5u l=57u
.ends vp_ring
