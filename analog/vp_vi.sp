.subckt vp_vi vcc vdd vss vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn

* MIRROR FROM IBVI
xmr ibvi ibvi vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 100 uA
xmta sa ibvi vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 50 uA, half the pair tail
xmtb sb ibvi vcc vcc sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The DAC filter sources the DAC's full scale (two DAC references) into sp and sn, so each
* fixed source is 6.42 um narrower than the 200 uA and 110 uA that set the split at mid-window.
xmfp sp ibvi vcc vcc sg13_hv_pmos w=33.58u l=2u ng=1 as=11.42p ad=11.42p ps=67.84u pd=67.84u
xmfn sn ibvi vcc vcc sg13_hv_pmos w=15.58u l=2u ng=1 as=5.297p ad=5.297p ps=31.84u pd=31.84u
xmdr dref ibvi vcc vcc sg13_hv_pmos w=3.21u l=2u ng=1 as=1.091p ad=1.091p ps=7.1u pd=7.1u ; DAC reference, 32 units of 0.5 uA

* INPUT PAIR
* Each source has its own half tail, so the degeneration carries no standing current.
xma da vctrl sa sa sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmb db vmid sb sb sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrdeg sa sb vss rppd w=0.5u l=33.5u ; sets Kvco/f

* FOLD
* The pair drains sit one Vbe above ground, so vctrl can go down to 0.3 V with the pair saturated.
xqa da da ea vss npn13G2 Nx=1
xrea ea vss vss rppd w=1u l=7.4u ; 2 kOhm, 0.1 V for matching
xqb db db eb vss npn13G2 Nx=1
xreb eb vss vss rppd w=1u l=7.4u
xqfa sp da fa vss npn13G2 Nx=1
xrfa fa vss vss rppd w=1u l=7.4u
xqfb sn db fb vss npn13G2 Nx=1
xrfb fb vss vss rppd w=1u l=7.4u

* TRANSLINEAR LOADS
xqdp sp sp ec vss npn13G2 Nx=1
xqdn sn sn ec vss npn13G2 Nx=1
xrc ec vss vss rppd w=0.5u l=6.9u ; holds the ring tails at 0.35 V or more across them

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
xmdp dp dp vcc vcc sg13_hv_pmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u ; 32 uA at code 0
xmdn dn dn vcc vcc sg13_hv_pmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xrfp dp gp vss rppd w=0.5u l=120.38u b=44 ; 2.8 MOhm, 45 segments
xrfn dn gn vss rppd w=0.5u l=120.38u b=44
xcfa gp gn cap_cmim w=61.1u l=61.1u ; 2 x 5.6 pF, 63 us with both resistors, 40 us or more at fast
xcfb gp gn cap_cmim w=61.1u l=61.1u
xmop sn gp vcc vcc sg13_hv_pmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xmon sp gn vcc vcc sg13_hv_pmos w=6.4u l=2u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
.ends vp_vi
