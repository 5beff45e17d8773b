.subckt vp_cp vdd vss up upb dn dnb hold icp0 icp1 icp2 icp3 vmid ibcp vctrl

* REFERENCE
* Every source and sink is built from 2 uA unit fingers, so their ratios hold in moderate inversion.
xmpr ibcp ibcp vdd vdd sg13_lv_pmos w=7u l=2u ng=5 as=1.54p ad=1.54p ps=10.6u pd=10.6u ; 10 uA from ibcp, 5 units
xmpn nr ibcp vdd vdd sg13_lv_pmos w=7u l=2u ng=5 as=1.54p ad=1.54p ps=10.6u pd=10.6u
xmnr nr nr vss vss sg13_lv_nmos w=3u l=2u ng=5 as=0.66p ad=0.66p ps=5.8u pd=5.8u

* CODE INVERTERS
xmi0p icb0 icp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi0n icb0 icp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi1p icb1 icp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi1n icb1 icp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi2p icb2 icp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi2n icb2 icp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi3p icb3 icp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmi3n icb3 icp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhp holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmhn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* UP SOURCE
* 20 units always on, then 3, 6, 12 and 24 switched by the code.
xmub pu ibcp vdd vdd sg13_lv_pmos w=28u l=2u ng=20 as=5.74p ad=5.32p ps=39u pd=35.6u ; 40 uA
xmu0 ku0 ibcp vdd vdd sg13_lv_pmos w=4.2u l=2u ng=3 as=1.008p ad=1.008p ps=7.04u pd=7.04u ; 6 uA
xms0 pu icb0 ku0 vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmu1 ku1 ibcp vdd vdd sg13_lv_pmos w=8.4u l=2u ng=6 as=2.016p ad=1.596p ps=14.08u pd=10.68u ; 12 uA
xms1 pu icb1 ku1 vdd sg13_lv_pmos w=4.2u l=0.13u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xmu2 ku2 ibcp vdd vdd sg13_lv_pmos w=16.8u l=2u ng=12 as=3.612p ad=3.192p ps=24.76u pd=21.36u ; 24 uA
xms2 pu icb2 ku2 vdd sg13_lv_pmos w=8.4u l=0.13u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u
xmu3 ku3 ibcp vdd vdd sg13_lv_pmos w=33.6u l=2u ng=24 as=6.804p ad=6.384p ps=46.12u pd=42.72u ; 48 uA
xms3 pu icb3 ku3 vdd sg13_lv_pmos w=16.8u l=0.13u ng=1 as=5.712p ad=5.712p ps=34.28u pd=34.28u

* DN SINK
xmdb nd nr vss vss sg13_lv_nmos w=12u l=2u ng=20 as=2.46p ad=2.28p ps=21.4u pd=19.6u ; 40 uA
xmd0 kd0 nr vss vss sg13_lv_nmos w=1.8u l=2u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u ; 6 uA
xmt0 nd icp0 kd0 vss sg13_lv_nmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u
xmd1 kd1 nr vss vss sg13_lv_nmos w=3.6u l=2u ng=6 as=0.864p ad=0.684p ps=7.68u pd=5.88u ; 12 uA
xmt1 nd icp1 kd1 vss sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmd2 kd2 nr vss vss sg13_lv_nmos w=7.2u l=2u ng=12 as=1.548p ad=1.368p ps=13.56u pd=11.76u ; 24 uA
xmt2 nd icp2 kd2 vss sg13_lv_nmos w=4.2u l=0.13u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u
xmd3 kd3 nr vss vss sg13_lv_nmos w=14.4u l=2u ng=24 as=2.916p ad=2.736p ps=25.32u pd=23.52u ; 48 uA
xmt3 nd icp3 kd3 vss sg13_lv_nmos w=8.4u l=0.13u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u

* STEERING
xmsu vctrl upb pu vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsud dummy up pu vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsd vctrl dn nd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsdd dummy dnb nd vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DUMMY FOLLOWER
* Two pairs in parallel drive the dummy node, the NMOS pair near the top of the window and
* the PMOS pair near the bottom, so the dummy follows vctrl over 0.3 to 0.85 V.
xmnt nt nr vss vss sg13_lv_nmos w=6u l=2u ng=10 as=1.32p ad=1.14p ps=11.6u pd=9.8u ; 20 uA tail
xmn1 na vctrl nt vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 dummy dummy nt vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnl1 na na vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnl2 dummy na vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpt pt ibcp vdd vdd sg13_lv_pmos w=14u l=2u ng=10 as=3.08p ad=2.66p ps=21.2u pd=17.8u ; 20 uA tail
xmp1 pa vctrl pt vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp2 dummy dummy pt vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpl1 pa pa vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpl2 dummy pa vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcd dummy vss cap_cmim w=20u l=20u ; holds the dummy through the pump pulses

* HOLD SWITCH
xmhs vctrl hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhsp vctrl holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends vp_cp
