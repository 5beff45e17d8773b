.subckt vp_div4 vcc vss vbn ckp ckn outp outn

* FIRST STAGE MASTER
* The first stage runs at 0.5 mA. At 1 mA its latches were fast enough to toggle twice on one
* slow crossing of a sine clock, and the divider miscounted below 2.4 GHz.
xrm1p vcc m1p vss rppd w=1u l=1.67u ; 250 mV at 0.5 mA
xrm1n vcc m1n vss rppd w=1u l=1.67u
xqm1ad m1n s1n m1d vss npn13G2 Nx=1
xqm1bd m1p s1p m1d vss npn13G2 Nx=1
xqm1ah m1n m1p m1h vss npn13G2 Nx=1
xqm1bh m1p m1n m1h vss npn13G2 Nx=1
xqm1ac m1d ckp m1t vss npn13G2 Nx=1
xqm1bc m1h ckn m1t vss npn13G2 Nx=1
xqm1t m1t vbn m1e vss npn13G2 Nx=1
xrm1t m1e vss vss rppd w=5u l=1.7u

* FIRST STAGE SLAVE
xrs1p vcc s1p vss rppd w=1u l=1.67u
xrs1n vcc s1n vss rppd w=1u l=1.67u
xqs1ad s1n m1p s1d vss npn13G2 Nx=1
xqs1bd s1p m1n s1d vss npn13G2 Nx=1
xqs1ah s1n s1p s1h vss npn13G2 Nx=1
xqs1bh s1p s1n s1h vss npn13G2 Nx=1
xqs1ac s1d ckn s1t vss npn13G2 Nx=1
xqs1bc s1h ckp s1t vss npn13G2 Nx=1
xqs1t s1t vbn s1e vss npn13G2 Nx=1
xrs1t s1e vss vss rppd w=5u l=1.7u

* EMITTER FOLLOWERS TO SECOND STAGE CLOCK
* The sinks take 0.5 V in a series rppd so that they stay below 1.5 V Vce at the fast corner.
xqfp vcc s1p fp vss npn13G2 Nx=1
xqfn vcc s1n fn vss npn13G2 Nx=1
xrfp fp fpd vss rppd w=1u l=1.67u
xrfn fn fnd vss rppd w=1u l=1.67u
xqfpt fpd vbn fpe vss npn13G2 Nx=1
xqfnt fnd vbn fne vss npn13G2 Nx=1
xrfpt fpe vss vss rppd w=5u l=1.7u
xrfnt fne vss vss rppd w=5u l=1.7u

* SECOND STAGE MASTER
xrm2p vcc m2p vss rppd w=1u l=1.67u
xrm2n vcc m2n vss rppd w=1u l=1.67u
xqm2ad m2n outn m2d vss npn13G2 Nx=1
xqm2bd m2p outp m2d vss npn13G2 Nx=1
xqm2ah m2n m2p m2h vss npn13G2 Nx=1
xqm2bh m2p m2n m2h vss npn13G2 Nx=1
xqm2ac m2d fp m2t vss npn13G2 Nx=1
xqm2bc m2h fn m2t vss npn13G2 Nx=1
xqm2t m2t vbn m2e vss npn13G2 Nx=1
xrm2t m2e vss vss rppd w=5u l=1.7u

* SECOND STAGE SLAVE
xrs2p vcc outp vss rppd w=1u l=1.67u
xrs2n vcc outn vss rppd w=1u l=1.67u
xqs2ad outn m2p s2d vss npn13G2 Nx=1
xqs2bd outp m2n s2d vss npn13G2 Nx=1
xqs2ah outn outp s2h vss npn13G2 Nx=1
xqs2bh outp outn s2h vss npn13G2 Nx=1
xqs2ac s2d fn s2t vss npn13G2 Nx=1
xqs2bc s2h fp s2t vss npn13G2 Nx=1
xqs2t s2t vbn s2e vss npn13G2 Nx=1
xrs2t s2e vss vss rppd w=5u l=1.7u

.ends vp_div4
