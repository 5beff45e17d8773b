.subckt vp_vi vcc vdd vss vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn

* MIRROR FROM IBVI
xmr ibvi ibvi vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 100 uA
* The tails, the fixed sources, the fold and the loads carry 14 times the first cut's currents.
* Shot noise of the loads and the fold sets most of the V-to-I's noise at vctrl, and at a fixed
* Kvco/f it falls as the square root of the current.
xmta sa ibvi vcc vcc sg13_hv_pmos w=140u l=2u ng=7 as=27.2p ad=27.2p ps=162.7u pd=162.7u ; 0.7 mA, half the pair tail
xmtb sb ibvi vcc vcc sg13_hv_pmos w=140u l=2u ng=7 as=27.2p ad=27.2p ps=162.7u pd=162.7u
* The DAC filter sources the DAC's full scale (two DAC references) into sp and sn, so each
* fixed source is 14 x 6.42 um narrower than the 2.8 mA and 1.54 mA that set the split at
* mid-window. A further 14 x 0.5 um moves from xmfn to xmfp, which brings the split at vmid back
* to the first cut's at tt. The wider loads drop less across their own resistance, and the ring's
* base currents take a smaller share of them.
xmfp sp ibvi vcc vcc sg13_hv_pmos w=477.12u l=2u ng=24 as=87.87p ad=81.11p ps=525.7u pd=485.3u
xmfn sn ibvi vcc vcc sg13_hv_pmos w=211.12u l=2u ng=11 as=39.15p ad=39.15p ps=234.4u pd=234.4u
xmdr dref ibvi vcc vcc sg13_hv_pmos w=3.21u l=2u ng=1 as=1.091p ad=1.091p ps=7.1u pd=7.1u ; DAC reference, 32 units of 0.5 uA

* INPUT PAIR
* Each source has its own half tail, so the degeneration carries no standing current.
xma da vctrl sa sa sg13_hv_pmos w=280u l=0.45u ng=14 as=54.4p ad=47.6p ps=325.4u pd=284.8u ; about 120 fF at vctrl, 1/gm small against xrdeg at every corner
xmb db vmid sb sb sg13_hv_pmos w=280u l=0.45u ng=14 as=54.4p ad=47.6p ps=325.4u pd=284.8u
xrdeg sa sb vss rppd w=7u l=36u ; sets Kvco/f

* FOLD
* The pair drains sit one Vbe above ground, so vctrl can go down to 0.3 V with the pair saturated.
* Two Nx=7 devices in each place keep the first cut's current density, so the pair drains
* sit where they did.
xqa1 da da ea vss npn13G2 Nx=7
xqa2 da da ea vss npn13G2 Nx=7
xrea ea vss vss rppd w=14u l=7.4u ; 143 Ohm, 0.1 V for matching
xqb1 db db eb vss npn13G2 Nx=7
xqb2 db db eb vss npn13G2 Nx=7
xreb eb vss vss rppd w=14u l=7.4u
xqfa1 sp da fa vss npn13G2 Nx=7
xqfa2 sp da fa vss npn13G2 Nx=7
xrfa fa vss vss rppd w=14u l=7.4u
xqfb1 sn db fb vss npn13G2 Nx=7
xqfb2 sn db fb vss npn13G2 Nx=7
xrfb fb vss vss rppd w=14u l=7.4u

* TRANSLINEAR LOADS
* Four Nx=7 devices a side run at half the first cut's current density, which halves the
* thermal noise of their base and emitter resistances.
xqdp1 sp sp ec vss npn13G2 Nx=7
xqdp2 sp sp ec vss npn13G2 Nx=7
xqdp3 sp sp ec vss npn13G2 Nx=7
xqdp4 sp sp ec vss npn13G2 Nx=7
xqdn1 sn sn ec vss npn13G2 Nx=7
xqdn2 sn sn ec vss npn13G2 Nx=7
xqdn3 sn sn ec vss npn13G2 Nx=7
xqdn4 sn sn ec vss npn13G2 Nx=7
xrc ec vss vss rppd w=7u l=6.9u ; holds the ring tails at 0.35 V or more across them

* CENTRING DAC
* A high bit moves its current from dp to dn, and a fixed unit on dp centres code 32.
xmnr dref dref vss vss sg13_hv_nmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmnh dp dref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn0 k0 dref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn0 dn ctr0 k0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch width follows the bit, so every k node sits near 0.4 V
xmsp0 dp cb0 k0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmip0 cb0 ctr0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin0 cb0 ctr0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 k1 dref vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn1 dn ctr1 k1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp1 dp cb1 k1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip1 cb1 ctr1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin1 cb1 ctr1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 k2 dref vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsn2 dn ctr2 k2 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsp2 dp cb2 k2 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip2 cb2 ctr2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin2 cb2 ctr2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3 k3 dref vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsn3 dn ctr3 k3 vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsp3 dp cb3 k3 vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmip3 cb3 ctr3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin3 cb3 ctr3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn4 k4 dref vss vss sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsn4 dn ctr4 k4 vss sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmsp4 dp cb4 k4 vss sg13_hv_nmos w=16u l=0.45u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmip4 cb4 ctr4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin4 cb4 ctr4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn5 k5 dref vss vss sg13_hv_nmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmsn5 dn ctr5 k5 vss sg13_hv_nmos w=32u l=0.45u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmsp5 dp cb5 k5 vss sg13_hv_nmos w=32u l=0.45u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmip5 cb5 ctr5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin5 cb5 ctr5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DAC FILTER
* dn feeds sp and dp feeds sn, so a higher code raises the frequency. The capacitor sits
* across the two gates, so code 32 at power-up starts with no charge on it and the common
* mode settles within a microsecond.
xmdp dp dp vcc vcc sg13_hv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; 32 uA at code 0
xmdn dn dn vcc vcc sg13_hv_pmos w=3.2u l=1u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
xrfp dp gp vss rppd w=0.5u l=120.38u b=44 ; 2.8 MOhm, 45 segments
xrfn dn gn vss rppd w=0.5u l=120.38u b=44
xcfa gp gn cap_cmim w=61.1u l=61.1u ; 2 x 5.6 pF, 63 us with both resistors, 40 us or more at fast
xcfb gp gn cap_cmim w=61.1u l=61.1u
* The outputs copy 14 times at 1 um length. Their gates then load the filter's common mode with
* 3.5 times, not 14 times, the first cut's capacitance, and the split settles after power-up
* nearly as fast as before.
xmop sn gp vcc vcc sg13_hv_pmos w=44.8u l=1u ng=2 as=15.23p ad=7.616p ps=90.96u pd=45.48u
xmon sp gn vcc vcc sg13_hv_pmos w=44.8u l=1u ng=2 as=15.23p ad=7.616p ps=90.96u pd=45.48u
.ends vp_vi
