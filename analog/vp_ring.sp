.subckt vp_ring_stage vcc vss vbn sp sn inp inn outp outn ep en band0 band1 band2 band3 band4

* CORE
xrlp vcc outp vss rppd w=4u l=1.65u ; 125 Ohm, 250 mV swing at 2 mA
xrln vcc outn vss rppd w=4u l=1.65u
xqip outn inp a vss npn13G2 Nx=1
xqin outp inn a vss npn13G2 Nx=1
xqlp outn outp l vss npn13G2 Nx=1
xqln outp outn l vss npn13G2 Nx=1

* STEERED TAIL
* The steering pair is Nx=1 with 20 Ohm in each emitter. Its ohmic drop, which the
* V-to-I loads do not copy, raises the gain of the split with temperature and offsets the fall
* of Kvco/f that the ring alone shows at 125 C.
xqsp a sp up vss npn13G2 Nx=1
xqsn l sn un vss npn13G2 Nx=1
xrvp up t vss rppd w=10u l=0.5u
xrvn un t vss rppd w=10u l=0.5u
xqt t vbn s vss npn13G2 Nx=4 ; 2 mA tail
xrt s vss vss rppd w=12u l=0.89u ; 25 Ohm, 50 mV

* EMITTER FOLLOWERS
xqep vcc outp ep vss npn13G2 Nx=1
xrsp ep fp vss rppd w=1u l=3.6u ; 1 kOhm drops 0.4 V, so the sink stays below 1.5 V
xqdp fp vbn dp vss npn13G2 Nx=1 ; 0.4 mA
xrdp dp vss vss rppd w=2u l=0.81u ; 140 Ohm
xqen vcc outn en vss npn13G2 Nx=1
xrsn en fn vss rppd w=1u l=3.6u
xqdn fn vbn dn vss npn13G2 Nx=1
xrdn dn vss vss rppd w=2u l=0.81u

* BAND BANK
xcfp outp vss cap_cmim w=5.8u l=5.8u ; re-centred on the extracted ring
xcfn outn vss cap_cmim w=5.8u l=5.8u
xcp0 outp mp0 cap_cmim w=2.5u l=2.5u ; unit sets the 3.4% top step
xcn0 outn mn0 cap_cmim w=2.5u l=2.5u
xmb0 mp0 band0 mn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one switch across the pair halves its resistance
xrbp0 mp0 vss vss rppd w=0.5u l=57u ; 30 kOhm bleed
xrbn0 mn0 vss vss rppd w=0.5u l=57u
xcp1 outp mp1 cap_cmim w=3.54u l=3.54u
xcn1 outn mn1 cap_cmim w=3.54u l=3.54u
xmb1 mp1 band1 mn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbp1 mp1 vss vss rppd w=0.5u l=57u
xrbn1 mn1 vss vss rppd w=0.5u l=57u
xcp2 outp mp2 cap_cmim w=5u l=5u
xcn2 outn mn2 cap_cmim w=5u l=5u
xmb2 mp2 band2 mn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbp2 mp2 vss vss rppd w=0.5u l=57u
xrbn2 mn2 vss vss rppd w=0.5u l=57u
xcp3 outp mp3 cap_cmim w=7.07u l=7.07u
xcn3 outn mn3 cap_cmim w=7.07u l=7.07u
xmb3 mp3 band3 mn3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbp3 mp3 vss vss rppd w=0.5u l=57u
xrbn3 mn3 vss vss rppd w=0.5u l=57u
xcp4 outp mp4 cap_cmim w=10u l=10u
xcn4 outn mn4 cap_cmim w=10u l=10u
xmb4 mp4 band4 mn4 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrbp4 mp4 vss vss rppd w=0.5u l=57u
xrbn4 mn4 vss vss rppd w=0.5u l=57u
.ends vp_ring_stage

.subckt vp_ring vcc vdd vss vbn sp sn band0 band1 band2 band3 band4 c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n

* STAGES
* Stage 3 closes the ring with a crossover into stage 0.
xs0 vcc vss vbn sp sn c3n c3p c0p c0n e0p e0n band0 band1 band2 band3 band4 vp_ring_stage
xs1 vcc vss vbn sp sn c0p c0n c1p c1n e1p e1n band0 band1 band2 band3 band4 vp_ring_stage
xs2 vcc vss vbn sp sn c1p c1n c2p c2n e2p e2n band0 band1 band2 band3 band4 vp_ring_stage
xs3 vcc vss vbn sp sn c2p c2n c3p c3n e3p e3n band0 band1 band2 band3 band4 vp_ring_stage

* BAND INPUT BLEEDS
xrg0 band0 vss vss rppd w=0.5u l=57u
xrg1 band1 vss vss rppd w=0.5u l=57u
xrg2 band2 vss vss rppd w=0.5u l=57u
xrg3 band3 vss vss rppd w=0.5u l=57u
xrg4 band4 vss vss rppd w=0.5u l=57u
.ends vp_ring
