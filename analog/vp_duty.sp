.subckt vp_duty vcc vdd vss vbn ibdt ip in qp qn dutyi dutyq

* BIAS
xmb0 ibdt ibdt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1 nb ibdt vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 nb nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* I AVERAGE
xraip ip aip vss rppd w=0.5u l=77u
xrain in ain vss rppd w=0.5u l=77u
xcaip aip vss cap_cmim w=18u l=18u ; 19 ns with the series rppd
xcain ain vss cap_cmim w=18u l=18u

* I PREAMPLIFIER
* Each side is 16 separate devices, so that their area mismatch averages out.
xq1ip0 cin aip ei vss npn13G2 Nx=1
xq1ip1 cin aip ei vss npn13G2 Nx=1
xq1ip2 cin aip ei vss npn13G2 Nx=1
xq1ip3 cin aip ei vss npn13G2 Nx=1
xq1ip4 cin aip ei vss npn13G2 Nx=1
xq1ip5 cin aip ei vss npn13G2 Nx=1
xq1ip6 cin aip ei vss npn13G2 Nx=1
xq1ip7 cin aip ei vss npn13G2 Nx=1
xq1ip8 cin aip ei vss npn13G2 Nx=1
xq1ip9 cin aip ei vss npn13G2 Nx=1
xq1ip10 cin aip ei vss npn13G2 Nx=1
xq1ip11 cin aip ei vss npn13G2 Nx=1
xq1ip12 cin aip ei vss npn13G2 Nx=1
xq1ip13 cin aip ei vss npn13G2 Nx=1
xq1ip14 cin aip ei vss npn13G2 Nx=1
xq1ip15 cin aip ei vss npn13G2 Nx=1
xq1in0 cip ain ei vss npn13G2 Nx=1
xq1in1 cip ain ei vss npn13G2 Nx=1
xq1in2 cip ain ei vss npn13G2 Nx=1
xq1in3 cip ain ei vss npn13G2 Nx=1
xq1in4 cip ain ei vss npn13G2 Nx=1
xq1in5 cip ain ei vss npn13G2 Nx=1
xq1in6 cip ain ei vss npn13G2 Nx=1
xq1in7 cip ain ei vss npn13G2 Nx=1
xq1in8 cip ain ei vss npn13G2 Nx=1
xq1in9 cip ain ei vss npn13G2 Nx=1
xq1in10 cip ain ei vss npn13G2 Nx=1
xq1in11 cip ain ei vss npn13G2 Nx=1
xq1in12 cip ain ei vss npn13G2 Nx=1
xq1in13 cip ain ei vss npn13G2 Nx=1
xq1in14 cip ain ei vss npn13G2 Nx=1
xq1in15 cip ain ei vss npn13G2 Nx=1
xrlip vcc cip vss rppd w=0.5u l=33.8u ; 0.35 V at balance
xrlin vcc cin vss rppd w=0.5u l=33.8u
xqci ei vdd ti vss npn13G2 Nx=1 ; drops vcc - vdd so the tail stays in the 1.2 V range
xmti ti nb vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* I LEVEL SHIFT
xqfip vcc cip fip vss npn13G2 Nx=2 ; after the preamplifier's gain, so one device a stage is enough
xqdip fip fip eip vss npn13G2 Nx=2
xrhip eip gip vss rppd w=0.5u l=97u
xrgip gip vss vss rppd w=0.5u l=48.4u ; a third of the shifted level, inside the range of the PMOS pair at every corner
xqfin vcc cin fin vss npn13G2 Nx=2
xqdin fin fin ein vss npn13G2 Nx=2
xrhin ein gin vss rppd w=0.5u l=97u
xrgin gin vss vss rppd w=0.5u l=48.4u

* I COMPARATOR
xmt2i si ibdt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmai oia gip si vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmbi oi gin si vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmnai oia oia vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmnbi oi oia vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmnci hi oi vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; twice the mirror width, so this stage balances at zero input
xmpci hi ibdt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmini dutyi hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmipi dutyi hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Q AVERAGE
xraqp qp aqp vss rppd w=0.5u l=77u
xraqn qn aqn vss rppd w=0.5u l=77u
xcaqp aqp vss cap_cmim w=18u l=18u ; 19 ns with the series rppd
xcaqn aqn vss cap_cmim w=18u l=18u

* Q PREAMPLIFIER
* Each side is 16 separate devices, so that their area mismatch averages out.
xq1qp0 cqn aqp eq vss npn13G2 Nx=1
xq1qp1 cqn aqp eq vss npn13G2 Nx=1
xq1qp2 cqn aqp eq vss npn13G2 Nx=1
xq1qp3 cqn aqp eq vss npn13G2 Nx=1
xq1qp4 cqn aqp eq vss npn13G2 Nx=1
xq1qp5 cqn aqp eq vss npn13G2 Nx=1
xq1qp6 cqn aqp eq vss npn13G2 Nx=1
xq1qp7 cqn aqp eq vss npn13G2 Nx=1
xq1qp8 cqn aqp eq vss npn13G2 Nx=1
xq1qp9 cqn aqp eq vss npn13G2 Nx=1
xq1qp10 cqn aqp eq vss npn13G2 Nx=1
xq1qp11 cqn aqp eq vss npn13G2 Nx=1
xq1qp12 cqn aqp eq vss npn13G2 Nx=1
xq1qp13 cqn aqp eq vss npn13G2 Nx=1
xq1qp14 cqn aqp eq vss npn13G2 Nx=1
xq1qp15 cqn aqp eq vss npn13G2 Nx=1
xq1qn0 cqp aqn eq vss npn13G2 Nx=1
xq1qn1 cqp aqn eq vss npn13G2 Nx=1
xq1qn2 cqp aqn eq vss npn13G2 Nx=1
xq1qn3 cqp aqn eq vss npn13G2 Nx=1
xq1qn4 cqp aqn eq vss npn13G2 Nx=1
xq1qn5 cqp aqn eq vss npn13G2 Nx=1
xq1qn6 cqp aqn eq vss npn13G2 Nx=1
xq1qn7 cqp aqn eq vss npn13G2 Nx=1
xq1qn8 cqp aqn eq vss npn13G2 Nx=1
xq1qn9 cqp aqn eq vss npn13G2 Nx=1
xq1qn10 cqp aqn eq vss npn13G2 Nx=1
xq1qn11 cqp aqn eq vss npn13G2 Nx=1
xq1qn12 cqp aqn eq vss npn13G2 Nx=1
xq1qn13 cqp aqn eq vss npn13G2 Nx=1
xq1qn14 cqp aqn eq vss npn13G2 Nx=1
xq1qn15 cqp aqn eq vss npn13G2 Nx=1
xrlqp vcc cqp vss rppd w=0.5u l=33.8u ; 0.35 V at balance
xrlqn vcc cqn vss rppd w=0.5u l=33.8u
xqcq eq vdd tq vss npn13G2 Nx=1 ; drops vcc - vdd so the tail stays in the 1.2 V range
xmtq tq nb vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* Q LEVEL SHIFT
xqfqp vcc cqp fqp vss npn13G2 Nx=2
xqdqp fqp fqp eqp vss npn13G2 Nx=2
xrhqp eqp gqp vss rppd w=0.5u l=97u
xrgqp gqp vss vss rppd w=0.5u l=48.4u ; a third of the shifted level, inside the range of the PMOS pair at every corner
xqfqn vcc cqn fqn vss npn13G2 Nx=2
xqdqn fqn fqn eqn vss npn13G2 Nx=2
xrhqn eqn gqn vss rppd w=0.5u l=97u
xrgqn gqn vss vss rppd w=0.5u l=48.4u

* Q COMPARATOR
xmt2q sq ibdt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmaq oqa gqp sq vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmbq oq gqn sq vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmnaq oqa oqa vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmnbq oq oqa vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmncq hq oq vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; twice the mirror width, so this stage balances at zero input
xmpcq hq ibdt vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xminq dutyq hq vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmipq dutyq hq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends vp_duty
