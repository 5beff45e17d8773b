.subckt vp_obuf vcc vdd vss vbn cip cin cqp cqn ref trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 qen byp ip in qp qn

* MODE CONTROL
xibypn bypn byp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibypp bypn byp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibypdn bypd bypn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibypdp bypd bypn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsa bypn sa vss rppd w=0.5u l=3.6u ; isolates the gates from base kicks
xrsb bypd sb vss rppd w=0.5u l=3.6u

* REFERENCE CONVERTER
* The pass gate matches the inverter delay, so the two bases cross near the top.
xtrn refd vdd ref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrp refd vss ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirefn refn ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xirefp refn ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1na p1 refd p1s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1nb p1s bypd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1pa p1 refd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1pb p1 bypd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2na p2 refn p2s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2nb p2s bypd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2pa p2 refn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2pb p2 bypd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiq1n q1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiq1p q1 p1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiq2n q2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiq2p q2 p2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xir1n r1 q1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xir1p r1 q1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xir2n r2 q2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xir2p r2 q2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Load each node of the 100 MHz path, so that no fast edge kicks a light node past 1.3 V.
xcrefd refd vss cap_cmim w=2.6u l=2.6u
xcrefn refn vss cap_cmim w=2.6u l=2.6u
xcp1 p1 vss cap_cmim w=2.6u l=2.6u
xcp2 p2 vss cap_cmim w=2.6u l=2.6u
xcq1 q1 vss cap_cmim w=2.6u l=2.6u
xcq2 q2 vss cap_cmim w=2.6u l=2.6u

* REFERENCE PAIR
xrrp vcc rp vss rppd w=1u l=1.66u ; 250 mV at 0.5 mA
xrrn vcc rn vss rppd w=1u l=1.66u
xqcp rn vcas dp vss npn13G2 Nx=1
xqcn rp vcas dn vss npn13G2 Nx=1
xqrp dp r2 er vss npn13G2 Nx=1
xqrn dn r1 er vss npn13G2 Nx=1
xcer er vss cap_cmim w=8u l=8u ; holds er through the few picoseconds when both bases are low
xqrt er tbr etr vss npn13G2 Nx=1
xrrt etr vss vss rppd w=2u l=0.5u
xrrb er vss vss rppd w=0.5u l=194.4u ; holds the emitters when the tail is off
xrdp dp er vss rppd w=0.5u l=97u ; keeps the idle side under 1.5 V
xrdn dn er vss rppd w=0.5u l=97u
xtgrn vbn bypd tbr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgrp vbn bypn tbr vbn sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; well on vbn, so it cannot feed vdd while vdd is off
xtgrd tbr bypn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CASCODE AND TRIM BIAS
xrca vcc vcas vss rppd w=0.5u l=38.65u ; converter cascode bases at 0.8 vcc
xrcb vcas vcg vss rppd w=0.5u l=30.87u
xrcc vcg vss vss rppd w=0.5u l=124.3u ; trim cascode gates at 0.64 vcc
xccg vcg vss cap_cmim w=6u l=6u
xqdr pdr vbn edr vss npn13G2 Nx=1
xrdr edr vss vss rppd w=2u l=0.5u ; unit current, so the trim step is a fixed share of the tails
xmpd pdr pdr vdd vdd sg13_lv_pmos w=140u l=0.5u ng=70 as=21.6p ad=21p ps=165.6u pd=161u ; low Vsg, so the replica sits no deeper in saturation than the tails
xmpm vtn pdr vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=1.8p ad=1.8p ps=13.8u pd=13.8u
xmnd vtn vtn vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* I INPUT SELECTOR
xrmip vcc mip vss rppd w=1u l=1.66u ; 250 mV at 0.5 mA
xrmin vcc min vss rppd w=1u l=1.66u
xqaip min cip eai vss npn13G2 Nx=1
xqain mip cin eai vss npn13G2 Nx=1
xqbip min rp ebi vss npn13G2 Nx=1
xqbin mip rn ebi vss npn13G2 Nx=1
xqsia eai sa esi vss npn13G2 Nx=2 ; more headroom for the tail
xqsib ebi sb esi vss npn13G2 Nx=2
xrsia eai esi vss rppd w=0.5u l=97u ; keeps the idle pair under 1.5 V
xrsib ebi esi vss rppd w=0.5u l=97u
xqti esi vbn eti vss npn13G2 Nx=1
xrti eti vss vss rppd w=2u l=0.5u

* I DUTY TRIM
* Each bit switches the gates of a sink pair, so no switch sits in the current path.
xmcpi mip vcg spi vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one cascode a side keeps the selector load light
xmcni min vcg sni vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xiti0n trimbi0 trimi0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiti0p trimbi0 trimi0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspi0 vtn trimbi0 gpi0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpi0 gpi0 trimi0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsni0 vtn trimi0 gni0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzni0 gni0 trimbi0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpi0 spi gpi0 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdni0 sni gni0 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiti1n trimbi1 trimi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiti1p trimbi1 trimi1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspi1 vtn trimbi1 gpi1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpi1 gpi1 trimi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsni1 vtn trimi1 gni1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzni1 gni1 trimbi1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpi1 spi gpi1 vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdni1 sni gni1 vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xiti2n trimbi2 trimi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiti2p trimbi2 trimi2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspi2 vtn trimbi2 gpi2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpi2 gpi2 trimi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsni2 vtn trimi2 gni2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzni2 gni2 trimbi2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpi2 spi gpi2 vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmdni2 sni gni2 vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xiti3n trimbi3 trimi3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiti3p trimbi3 trimi3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspi3 vtn trimbi3 gpi3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpi3 gpi3 trimi3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsni3 vtn trimi3 gni3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzni3 gni3 trimbi3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpi3 spi gpi3 vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xmdni3 sni gni3 vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xiti4n trimbi4 trimi4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiti4p trimbi4 trimi4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspi4 vtn trimbi4 gpi4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpi4 gpi4 trimi4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsni4 vtn trimi4 gni4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzni4 gni4 trimbi4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpi4 spi gpi4 vss vss sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xmdni4 sni gni4 vss vss sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xiti5n trimbi5 trimi5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiti5p trimbi5 trimi5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspi5 vtn trimbi5 gpi5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpi5 gpi5 trimi5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsni5 vtn trimi5 gni5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzni5 gni5 trimbi5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpi5 spi gpi5 vss vss sg13_lv_nmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xmdni5 sni gni5 vss vss sg13_lv_nmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xmdpic spi vtn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; one unit more than the n side, so that code 32 is centred
xmdnic sni vtn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I DRIVER
xroip vcc ip vss rppd w=4u l=1.1u ; 250 mV swing
xroin vcc in vss rppd w=4u l=1.1u
xqoip in mip eoi vss npn13G2 Nx=2
xqoin ip min eoi vss npn13G2 Nx=2
xqei eoi vdd sei vss npn13G2 Nx=6 ; drops vcc - vdd so the tail stays under 1.5 V
xqtoi sei tbi etoi vss npn13G2 Nx=6
xrtoi etoi vss vss rppd w=12u l=0.5u
xrboi sei vss vss rppd w=0.5u l=194.4u ; holds the tail collector when the tail is off
xienin enni vdd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xienip enni vdd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiendin endi enni vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiendip endi enni vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgin vbn endi tbi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgip vbn enni tbi vbn sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; well on vbn, so it cannot feed vdd while vdd is off
xtgid tbi enni vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Q INPUT SELECTOR
xrmqp vcc mqp vss rppd w=1u l=1.66u ; 250 mV at 0.5 mA
xrmqn vcc mqn vss rppd w=1u l=1.66u
xqaqp mqn cqp eaq vss npn13G2 Nx=1
xqaqn mqp cqn eaq vss npn13G2 Nx=1
xqbqp mqn rp ebq vss npn13G2 Nx=1
xqbqn mqp rn ebq vss npn13G2 Nx=1
xqsqa eaq sa esq vss npn13G2 Nx=2 ; more headroom for the tail
xqsqb ebq sb esq vss npn13G2 Nx=2
xrsqa eaq esq vss rppd w=0.5u l=97u ; keeps the idle pair under 1.5 V
xrsqb ebq esq vss rppd w=0.5u l=97u
xqtq esq vbn etq vss npn13G2 Nx=1
xrtq etq vss vss rppd w=2u l=0.5u

* Q DUTY TRIM
* Each bit switches the gates of a sink pair, so no switch sits in the current path.
xmcpq mqp vcg spq vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one cascode a side keeps the selector load light
xmcnq mqn vcg snq vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xitq0n trimbq0 trimq0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitq0p trimbq0 trimq0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspq0 vtn trimbq0 gpq0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpq0 gpq0 trimq0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnq0 vtn trimq0 gnq0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmznq0 gnq0 trimbq0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpq0 spq gpq0 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdnq0 snq gnq0 vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xitq1n trimbq1 trimq1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitq1p trimbq1 trimq1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspq1 vtn trimbq1 gpq1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpq1 gpq1 trimq1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnq1 vtn trimq1 gnq1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmznq1 gnq1 trimbq1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpq1 spq gpq1 vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmdnq1 snq gnq1 vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xitq2n trimbq2 trimq2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitq2p trimbq2 trimq2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspq2 vtn trimbq2 gpq2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpq2 gpq2 trimq2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnq2 vtn trimq2 gnq2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmznq2 gnq2 trimbq2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpq2 spq gpq2 vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmdnq2 snq gnq2 vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xitq3n trimbq3 trimq3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitq3p trimbq3 trimq3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspq3 vtn trimbq3 gpq3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpq3 gpq3 trimq3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnq3 vtn trimq3 gnq3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmznq3 gnq3 trimbq3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpq3 spq gpq3 vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xmdnq3 snq gnq3 vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xitq4n trimbq4 trimq4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitq4p trimbq4 trimq4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspq4 vtn trimbq4 gpq4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpq4 gpq4 trimq4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnq4 vtn trimq4 gnq4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmznq4 gnq4 trimbq4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpq4 spq gpq4 vss vss sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xmdnq4 snq gnq4 vss vss sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xitq5n trimbq5 trimq5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xitq5p trimbq5 trimq5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmspq5 vtn trimbq5 gpq5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmzpq5 gpq5 trimq5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsnq5 vtn trimq5 gnq5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmznq5 gnq5 trimbq5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdpq5 spq gpq5 vss vss sg13_lv_nmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xmdnq5 snq gnq5 vss vss sg13_lv_nmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xmdpqc spq vtn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; one unit more than the n side, so that code 32 is centred
xmdnqc snq vtn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Q DRIVER
xroqp vcc qp vss rppd w=4u l=1.1u ; 250 mV swing
xroqn vcc qn vss rppd w=4u l=1.1u
xqoqp qn mqp eoq vss npn13G2 Nx=2
xqoqn qp mqn eoq vss npn13G2 Nx=2
xqeq eoq vdd seq vss npn13G2 Nx=6 ; drops vcc - vdd so the tail stays under 1.5 V
xqtoq seq tbq etoq vss npn13G2 Nx=6
xrtoq etoq vss vss rppd w=12u l=0.5u
xrboq seq vss vss rppd w=0.5u l=194.4u ; holds the tail collector when the tail is off
xienqn ennq qen vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xienqp ennq qen vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiendqn endq ennq vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiendqp endq ennq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtgqn vbn endq tbq vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgqp vbn ennq tbq vbn sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; well on vbn, so it cannot feed vdd while vdd is off
xtgqd tbq ennq vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends vp_obuf
