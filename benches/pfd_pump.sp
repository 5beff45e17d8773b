pfd, pump and filter at 100 MHz with matched inputs
* Five copies: zero offset from vctrl of 0.30, 0.575 and 0.85 V, and a +20 ps and -20 ps offset from 0.575 V.
* A sixth phase detector, frozen until 39 ns and then 2 ns behind, checks freeze and wide.

vdd vdd 0 {vdd}
vvss vss 0 0
vhold hold vss 0
vfreeze freeze vss 0
vcode1 c1 vss {vdd}
vcode0 c0 vss 0
vmids vmids vss 0.575
vlos vlos vss 0.45
vhis vhis vss 0.70
.param tfb=1e-09

* CHAIN 1
vref1 rs1 vss pulse(0 {vdd} 1e-09 100p 100p 4.9n 10n)
rref1 rs1 ref1 50
cref1 ref1 vss 10f
vfb1 fs1 vss pulse({vdd} 0 {tfb} 100p 100p 4.9n 10n)
rfb1 fs1 fi1 50
xfn1 fb1 fi1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp1 fb1 fi1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cfb1 fb1 vss 10f
xpfd1 vdd vss ref1 fb1 hold freeze up1 upb1 dn1 dnb1 wide1 refout1 vp_pfd
cwide1 wide1 vss 10f
crefout1 refout1 vss 45f
cwup1 up1 vss 10f
cwupb1 upb1 vss 10f
cwdn1 dn1 vss 10f
cwdnb1 dnb1 vss 10f
ib1 ibcp1 vss 10u
rmid1 vmids vmid1 10k
xcp1 vdd vss up1 upb1 dn1 dnb1 hold c1 c0 c1 c0 vmid1 ibcp1 pump1 vp_cp
vq1 pump1 vc1 0
xlpf1 vc1 vss vp_lpf
cvi1 vc1 vss 20f
cw1 vc1 vss 20f
rlo1 vlos vlo1 10k
rhi1 vhis vhi1 10k
ibm1 ibvm1 vss 5u
xmon1 vdd vss vc1 vlo1 vhi1 ibvm1 low1 high1 vp_vmon
clow1 low1 vss 10f
chigh1 high1 vss 10f

* CHAIN 2
vref2 rs2 vss pulse(0 {vdd} 1e-09 100p 100p 4.9n 10n)
rref2 rs2 ref2 50
cref2 ref2 vss 10f
vfb2 fs2 vss pulse({vdd} 0 {tfb} 100p 100p 4.9n 10n)
rfb2 fs2 fi2 50
xfn2 fb2 fi2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp2 fb2 fi2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cfb2 fb2 vss 10f
xpfd2 vdd vss ref2 fb2 hold freeze up2 upb2 dn2 dnb2 wide2 refout2 vp_pfd
cwide2 wide2 vss 10f
crefout2 refout2 vss 45f
cwup2 up2 vss 10f
cwupb2 upb2 vss 10f
cwdn2 dn2 vss 10f
cwdnb2 dnb2 vss 10f
ib2 ibcp2 vss 10u
rmid2 vmids vmid2 10k
xcp2 vdd vss up2 upb2 dn2 dnb2 hold c1 c0 c1 c0 vmid2 ibcp2 pump2 vp_cp
vq2 pump2 vc2 0
xlpf2 vc2 vss vp_lpf
cvi2 vc2 vss 20f
cw2 vc2 vss 20f
rlo2 vlos vlo2 10k
rhi2 vhis vhi2 10k
ibm2 ibvm2 vss 5u
xmon2 vdd vss vc2 vlo2 vhi2 ibvm2 low2 high2 vp_vmon
clow2 low2 vss 10f
chigh2 high2 vss 10f

* CHAIN 3
vref3 rs3 vss pulse(0 {vdd} 1e-09 100p 100p 4.9n 10n)
rref3 rs3 ref3 50
cref3 ref3 vss 10f
vfb3 fs3 vss pulse({vdd} 0 {tfb} 100p 100p 4.9n 10n)
rfb3 fs3 fi3 50
xfn3 fb3 fi3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp3 fb3 fi3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cfb3 fb3 vss 10f
xpfd3 vdd vss ref3 fb3 hold freeze up3 upb3 dn3 dnb3 wide3 refout3 vp_pfd
cwide3 wide3 vss 10f
crefout3 refout3 vss 45f
cwup3 up3 vss 10f
cwupb3 upb3 vss 10f
cwdn3 dn3 vss 10f
cwdnb3 dnb3 vss 10f
ib3 ibcp3 vss 10u
rmid3 vmids vmid3 10k
xcp3 vdd vss up3 upb3 dn3 dnb3 hold c1 c0 c1 c0 vmid3 ibcp3 pump3 vp_cp
vq3 pump3 vc3 0
xlpf3 vc3 vss vp_lpf
cvi3 vc3 vss 20f
cw3 vc3 vss 20f
rlo3 vlos vlo3 10k
rhi3 vhis vhi3 10k
ibm3 ibvm3 vss 5u
xmon3 vdd vss vc3 vlo3 vhi3 ibvm3 low3 high3 vp_vmon
clow3 low3 vss 10f
chigh3 high3 vss 10f

* CHAIN 4
vref4 rs4 vss pulse(0 {vdd} 1e-09 100p 100p 4.9n 10n)
rref4 rs4 ref4 50
cref4 ref4 vss 10f
vfb4 fs4 vss pulse({vdd} 0 {tfb+20p} 100p 100p 4.9n 10n)
rfb4 fs4 fi4 50
xfn4 fb4 fi4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp4 fb4 fi4 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cfb4 fb4 vss 10f
xpfd4 vdd vss ref4 fb4 hold freeze up4 upb4 dn4 dnb4 wide4 refout4 vp_pfd
cwide4 wide4 vss 10f
crefout4 refout4 vss 45f
cwup4 up4 vss 10f
cwupb4 upb4 vss 10f
cwdn4 dn4 vss 10f
cwdnb4 dnb4 vss 10f
ib4 ibcp4 vss 10u
rmid4 vmids vmid4 10k
xcp4 vdd vss up4 upb4 dn4 dnb4 hold c1 c0 c1 c0 vmid4 ibcp4 pump4 vp_cp
vq4 pump4 vc4 0
xlpf4 vc4 vss vp_lpf
cvi4 vc4 vss 20f
cw4 vc4 vss 20f
rlo4 vlos vlo4 10k
rhi4 vhis vhi4 10k
ibm4 ibvm4 vss 5u
xmon4 vdd vss vc4 vlo4 vhi4 ibvm4 low4 high4 vp_vmon
clow4 low4 vss 10f
chigh4 high4 vss 10f

* CHAIN 5
vref5 rs5 vss pulse(0 {vdd} 1e-09 100p 100p 4.9n 10n)
rref5 rs5 ref5 50
cref5 ref5 vss 10f
vfb5 fs5 vss pulse({vdd} 0 {tfb-20p} 100p 100p 4.9n 10n)
rfb5 fs5 fi5 50
xfn5 fb5 fi5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp5 fb5 fi5 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cfb5 fb5 vss 10f
xpfd5 vdd vss ref5 fb5 hold freeze up5 upb5 dn5 dnb5 wide5 refout5 vp_pfd
cwide5 wide5 vss 10f
crefout5 refout5 vss 45f
cwup5 up5 vss 10f
cwupb5 upb5 vss 10f
cwdn5 dn5 vss 10f
cwdnb5 dnb5 vss 10f
ib5 ibcp5 vss 10u
rmid5 vmids vmid5 10k
xcp5 vdd vss up5 upb5 dn5 dnb5 hold c1 c0 c1 c0 vmid5 ibcp5 pump5 vp_cp
vq5 pump5 vc5 0
xlpf5 vc5 vss vp_lpf
cvi5 vc5 vss 20f
cw5 vc5 vss 20f
rlo5 vlos vlo5 10k
rhi5 vhis vhi5 10k
ibm5 ibvm5 vss 5u
xmon5 vdd vss vc5 vlo5 vhi5 ibvm5 low5 high5 vp_vmon
clow5 low5 vss 10f
chigh5 high5 vss 10f

* CHAIN 6
vdd6 vdd6 vss {vdd}
vfreeze6 freeze6 vss pwl(0 {vdd} 39n {vdd} 39.1n 0)
vref6 rs6 vss pulse(0 {vdd} 1e-09 100p 100p 4.9n 10n)
rref6 rs6 ref6 50
cref6 ref6 vss 10f
vfb6 fs6 vss pulse({vdd} 0 {tfb+2n} 100p 100p 4.9n 10n)
rfb6 fs6 fi6 50
xfn6 fb6 fi6 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfp6 fb6 fi6 vdd6 vdd6 sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cfb6 fb6 vss 10f
xpfd6 vdd6 vss ref6 fb6 hold freeze6 up6 upb6 dn6 dnb6 wide6 refout6 vp_pfd
cwide6 wide6 vss 10f
crefout6 refout6 vss 45f
cwup6 up6 vss 10f
cwupb6 upb6 vss 10f
cwdn6 dn6 vss 10f
cwdnb6 dnb6 vss 10f

.ic v(vc1)=0.3 v(xlpf1.zero)=0.3 v(vc2)=0.575 v(xlpf2.zero)=0.575 v(vc3)=0.85 v(xlpf3.zero)=0.85 v(vc4)=0.575 v(xlpf4.zero)=0.575 v(vc5)=0.575 v(xlpf5.zero)=0.575

.control
set num_threads=1

* INPUT ALIGNMENT
* A short run measures the stand-in driver delay, and every fb source is moved by it so that ref and fb cross vdd/2 together at the pins.
tran 1p 2n
meas tran tref0 when v(ref2)='vdd/2' rise=1
meas tran tfb0 when v(fb2)='vdd/2' rise=1
let shift = tfb0-tref0
let tnew = 1e-09-shift
alterparam tfb = $&tnew
reset

* MAIN RUN
tran 1p 152n 0 2p

* PIN OFFSET
meas tran tr2 when v(ref2)='vdd/2' rise=1 td=140n
meas tran tf2 when v(fb2)='vdd/2' rise=1 td=140n
let offset_ps = (tf2-tr2)*1e12
print offset_ps

* NET CHARGE PER CYCLE, TEN CYCLES
meas tran q1 integ i(vq1) from=50.5n to=150.5n
meas tran q2 integ i(vq2) from=50.5n to=150.5n
meas tran q3 integ i(vq3) from=50.5n to=150.5n
meas tran q4 integ i(vq4) from=50.5n to=150.5n
meas tran q5 integ i(vq5) from=50.5n to=150.5n
let q_v030_fc = q1/10*1e15
let spe_v030_ps = q_v030_fc/70e-3
print q_v030_fc spe_v030_ps
let q_v058_fc = q2/10*1e15
let spe_v058_ps = q_v058_fc/70e-3
print q_v058_fc spe_v058_ps
let q_v085_fc = q3/10*1e15
let spe_v085_ps = q_v085_fc/70e-3
print q_v085_fc spe_v085_ps
let q_p20_fc = q4/10*1e15
let q_m20_fc = q5/10*1e15
let gain_ua = (q_p20_fc-q_m20_fc)/40e-3
print q_p20_fc q_m20_fc gain_ua

* RESET PULSE AND SKEW
meas tran tur when v(up2)='vdd/2' rise=1 td=140n
meas tran tuf when v(up2)='vdd/2' fall=1 td=140n
meas tran tdr when v(dn2)='vdd/2' rise=1 td=140n
meas tran tdf when v(dn2)='vdd/2' fall=1 td=140n
meas tran tubf when v(upb2)='vdd/2' fall=1 td=140n
meas tran tubr when v(upb2)='vdd/2' rise=1 td=140n
meas tran tdbf when v(dnb2)='vdd/2' fall=1 td=140n
meas tran tdbr when v(dnb2)='vdd/2' rise=1 td=140n
let reset_ps = (tuf-tur)*1e12
let reset_dn_ps = (tdf-tdr)*1e12
let skew_updn_ps = (tur-tdr)*1e12
let skew_up_rise_ps = (tur-tubf)*1e12
let skew_up_fall_ps = (tuf-tubr)*1e12
let skew_dn_rise_ps = (tdr-tdbf)*1e12
let skew_dn_fall_ps = (tdf-tdbr)*1e12
let s1 = abs(skew_up_rise_ps)
let s2 = abs(skew_up_fall_ps)
let s3 = abs(skew_dn_rise_ps)
let s4 = abs(skew_dn_fall_ps)
let s12 = (s1+s2+abs(s1-s2))/2
let s34 = (s3+s4+abs(s3-s4))/2
let skew_max_ps = (s12+s34+abs(s12-s34))/2
print reset_ps reset_dn_ps skew_updn_ps skew_up_rise_ps skew_up_fall_ps skew_dn_rise_ps skew_dn_fall_ps skew_max_ps

* RIPPLE AT 100 MHZ OVER THE LAST FIVE CYCLES
let w = 2*3.14159265*1e8*time
let rc1 = v(vc1)*cos(w)
let rs1 = v(vc1)*sin(w)
meas tran ac1 integ rc1 from=100n to=150n
meas tran as1 integ rs1 from=100n to=150n
meas tran pp1 pp v(vc1) from=140n to=150n
let ripple_v030_mv = 2/50e-9*sqrt(ac1^2+as1^2)*1e3
let ripple_pp_v030_mv = pp1*1e3
print ripple_v030_mv ripple_pp_v030_mv
let rc2 = v(vc2)*cos(w)
let rs2 = v(vc2)*sin(w)
meas tran ac2 integ rc2 from=100n to=150n
meas tran as2 integ rs2 from=100n to=150n
meas tran pp2 pp v(vc2) from=140n to=150n
let ripple_v058_mv = 2/50e-9*sqrt(ac2^2+as2^2)*1e3
let ripple_pp_v058_mv = pp2*1e3
print ripple_v058_mv ripple_pp_v058_mv
let rc3 = v(vc3)*cos(w)
let rs3 = v(vc3)*sin(w)
meas tran ac3 integ rc3 from=100n to=150n
meas tran as3 integ rs3 from=100n to=150n
meas tran pp3 pp v(vc3) from=140n to=150n
let ripple_v085_mv = 2/50e-9*sqrt(ac3^2+as3^2)*1e3
let ripple_pp_v085_mv = pp3*1e3
print ripple_v085_mv ripple_pp_v085_mv

* SUPPLY
meas tran idd avg i(vdd) from=50.5n to=150.5n
let supply_ua_per_chain = -idd/5*1e6
print supply_ua_per_chain

* FREEZE AND PULSE WIDTH FLAG
meas tran freeze_up_max max v(up6) from=5n to=40n
meas tran freeze_dn_max max v(dn6) from=5n to=40n
meas tran tw_up when v(up6)='vdd/2' rise=1 td=100n
meas tran tw_rise when v(wide6)='vdd/2' rise=1 td=100n
meas tran tw_upf when v(up6)='vdd/2' fall=1 td=100n
meas tran tw_fall when v(wide6)='vdd/2' fall=1 td=100n
let wide_threshold_ns = (tw_rise-tw_up)*1e9
let wide_release_ns = (tw_fall-tw_upf)*1e9
meas tran wide_lock_max max v(wide2) from=50n to=150n
print freeze_up_max freeze_dn_max wide_threshold_ns wide_release_ns wide_lock_max

* TERMINAL VOLTAGES
* Pairs of the phase detector and monitor devices. The pump's devices are bounded by the loop bench.
set lva = ( xpfd1.refa xpfd1.refa ref1 xpfd1.refa ref1 xpfd1.refd xpfd1.refd xpfd1.refe xpfd1.refe xpfd1.refd xpfd1.refd vss vss xpfd1.fba xpfd1.fba fb1 xpfd1.fba fb1 xpfd1.fbd xpfd1.fbd xpfd1.fbe xpfd1.fbe xpfd1.fbd xpfd1.fbd vss xpfd1.reft1 xpfd1.reft1 xpfd1.reft1 xpfd1.reft2 xpfd1.reft2 xpfd1.reft2 refout1 refout1 refout1 xpfd1.fbt1 xpfd1.fbt1 xpfd1.fbt1 xpfd1.fbt2 xpfd1.fbt2 xpfd1.fbt2 xpfd1.fbt3 xpfd1.fbt3 xpfd1.fbt3 xpfd1.upp xpfd1.upp xpfd1.upx xpfd1.upx xpfd1.upx xpfd1.rst xpfd1.rst xpfd1.upx xpfd1.rst xpfd1.upn xpfd1.upn xpfd1.upn xpfd1.upn xpfd1.upn xpfd1.refd xpfd1.ups xpfd1.ups xpfd1.dnp xpfd1.dnp xpfd1.dnx xpfd1.dnx xpfd1.dnx xpfd1.rst xpfd1.dnx xpfd1.dnn xpfd1.dnn xpfd1.dnn xpfd1.dnn xpfd1.dnn xpfd1.fbd xpfd1.dns xpfd1.dns xpfd1.upn xpfd1.upa xpfd1.upa xpfd1.upy xpfd1.upy xpfd1.upy xpfd1.dnn xpfd1.dna xpfd1.dna xpfd1.dny xpfd1.dny xpfd1.dny xpfd1.holdn xpfd1.holdn hold xpfd1.holdn freeze xpfd1.holdf xpfd1.holdf freeze xpfd1.holdn xpfd1.holdn hold hold xpfd1.pa xpfd1.pa xpfd1.upl xpfd1.pc xpfd1.pc xpfd1.pc xpfd1.dnl xpfd1.dnl xpfd1.pb xpfd1.pb xpfd1.pc xpfd1.pc xpfd1.upl xpfd1.pa xpfd1.dnt xpfd1.pb xpfd1.upt xpfd1.rst xpfd1.rst xpfd1.rst xpfd1.upl xpfd1.upl xpfd1.nh xpfd1.rst xpfd1.dnl xpfd1.dnl xpfd1.nh xpfd1.upt xpfd1.upt xpfd1.upl xpfd1.upt xpfd1.upc xpfd1.upc xpfd1.upc xpfd1.upg xpfd1.upg xpfd1.upg xpfd1.upe1 xpfd1.upe1 xpfd1.upe1 xpfd1.upe2 xpfd1.upe2 xpfd1.upe2 xpfd1.upv xpfd1.upv xpfd1.upv xpfd1.upj xpfd1.upj xpfd1.upj xpfd1.upv xpfd1.upw xpfd1.upw xpfd1.upw xpfd1.upd xpfd1.upd xpfd1.upd upb1 upb1 upb1 xpfd1.upg xpfd1.upq xpfd1.upq upb1 upb1 xpfd1.upq xpfd1.upr xpfd1.upr up1 up1 up1 xpfd1.upc up1 up1 xpfd1.upr up1 xpfd1.dnt xpfd1.dnt xpfd1.dnl xpfd1.dnt xpfd1.dnc xpfd1.dnc xpfd1.dnc xpfd1.dng xpfd1.dng xpfd1.dng xpfd1.dne1 xpfd1.dne1 xpfd1.dne1 xpfd1.dne2 xpfd1.dne2 xpfd1.dne2 xpfd1.dnv xpfd1.dnv xpfd1.dnv xpfd1.dnj xpfd1.dnj xpfd1.dnj xpfd1.dnv xpfd1.dnw xpfd1.dnw xpfd1.dnw xpfd1.dnd xpfd1.dnd xpfd1.dnd dnb1 dnb1 dnb1 xpfd1.dng xpfd1.dnq xpfd1.dnq dnb1 dnb1 xpfd1.dnq xpfd1.dnr xpfd1.dnr dn1 dn1 dn1 xpfd1.dnc dn1 dn1 xpfd1.dnr dn1 xpfd1.act xpfd1.act xpfd1.act xpfd1.act xpfd1.act xpfd1.upl xpfd1.wa xpfd1.wa xpfd1.wa xpfd1.wr xpfd1.wr xpfd1.wr xpfd1.wr xpfd1.act xpfd1.wb xpfd1.wc xpfd1.wc xpfd1.wc xpfd1.wd xpfd1.wd xpfd1.wd wide1 wide1 wide1 xpfd2.refa xpfd2.refa ref2 xpfd2.refa ref2 xpfd2.refd xpfd2.refd xpfd2.refe xpfd2.refe xpfd2.refd xpfd2.refd vss xpfd2.fba xpfd2.fba fb2 xpfd2.fba fb2 xpfd2.fbd xpfd2.fbd xpfd2.fbe xpfd2.fbe xpfd2.fbd xpfd2.fbd vss xpfd2.reft1 xpfd2.reft1 xpfd2.reft1 xpfd2.reft2 xpfd2.reft2 xpfd2.reft2 refout2 refout2 refout2 xpfd2.fbt1 xpfd2.fbt1 xpfd2.fbt1 xpfd2.fbt2 xpfd2.fbt2 xpfd2.fbt2 xpfd2.fbt3 xpfd2.fbt3 xpfd2.fbt3 xpfd2.upp xpfd2.upp xpfd2.upx xpfd2.upx xpfd2.upx xpfd2.rst xpfd2.rst xpfd2.upx xpfd2.rst xpfd2.upn xpfd2.upn xpfd2.upn xpfd2.upn xpfd2.upn xpfd2.refd xpfd2.ups xpfd2.ups xpfd2.dnp xpfd2.dnp xpfd2.dnx xpfd2.dnx xpfd2.dnx xpfd2.rst xpfd2.dnx xpfd2.dnn xpfd2.dnn xpfd2.dnn xpfd2.dnn xpfd2.dnn xpfd2.fbd xpfd2.dns xpfd2.dns xpfd2.upn xpfd2.upa xpfd2.upa xpfd2.upy xpfd2.upy xpfd2.upy xpfd2.dnn xpfd2.dna xpfd2.dna xpfd2.dny xpfd2.dny xpfd2.dny xpfd2.holdn xpfd2.holdn xpfd2.holdn xpfd2.holdf xpfd2.holdf xpfd2.holdn xpfd2.holdn hold xpfd2.pa xpfd2.pa xpfd2.upl xpfd2.pc xpfd2.pc xpfd2.pc xpfd2.dnl xpfd2.dnl xpfd2.pb xpfd2.pb xpfd2.pc xpfd2.pc xpfd2.upl xpfd2.pa xpfd2.dnt xpfd2.pb xpfd2.upt xpfd2.rst xpfd2.rst xpfd2.rst xpfd2.upl xpfd2.upl xpfd2.nh xpfd2.rst xpfd2.dnl xpfd2.dnl xpfd2.nh xpfd2.upt xpfd2.upt xpfd2.upl xpfd2.upt xpfd2.upc xpfd2.upc xpfd2.upc xpfd2.upg xpfd2.upg xpfd2.upg xpfd2.upe1 xpfd2.upe1 xpfd2.upe1 xpfd2.upe2 xpfd2.upe2 xpfd2.upe2 xpfd2.upv xpfd2.upv xpfd2.upv xpfd2.upj xpfd2.upj xpfd2.upj xpfd2.upv xpfd2.upw xpfd2.upw xpfd2.upw xpfd2.upd xpfd2.upd xpfd2.upd upb2 upb2 upb2 xpfd2.upg xpfd2.upq xpfd2.upq upb2 upb2 xpfd2.upq xpfd2.upr xpfd2.upr up2 up2 up2 xpfd2.upc up2 up2 xpfd2.upr up2 xpfd2.dnt xpfd2.dnt xpfd2.dnl xpfd2.dnt xpfd2.dnc xpfd2.dnc xpfd2.dnc xpfd2.dng xpfd2.dng xpfd2.dng xpfd2.dne1 xpfd2.dne1 xpfd2.dne1 xpfd2.dne2 xpfd2.dne2 xpfd2.dne2 xpfd2.dnv xpfd2.dnv xpfd2.dnv xpfd2.dnj xpfd2.dnj xpfd2.dnj xpfd2.dnv xpfd2.dnw xpfd2.dnw xpfd2.dnw xpfd2.dnd xpfd2.dnd xpfd2.dnd dnb2 dnb2 dnb2 xpfd2.dng xpfd2.dnq xpfd2.dnq dnb2 dnb2 xpfd2.dnq xpfd2.dnr xpfd2.dnr dn2 dn2 dn2 xpfd2.dnc dn2 dn2 xpfd2.dnr dn2 xpfd2.act xpfd2.act xpfd2.act xpfd2.act xpfd2.act xpfd2.upl xpfd2.wa xpfd2.wa xpfd2.wa xpfd2.wr xpfd2.wr xpfd2.wr xpfd2.wr xpfd2.act xpfd2.wb xpfd2.wc xpfd2.wc xpfd2.wc xpfd2.wd xpfd2.wd xpfd2.wd wide2 wide2 wide2 xpfd3.refa xpfd3.refa ref3 xpfd3.refa ref3 xpfd3.refd xpfd3.refd xpfd3.refe xpfd3.refe xpfd3.refd xpfd3.refd vss xpfd3.fba xpfd3.fba fb3 xpfd3.fba fb3 xpfd3.fbd xpfd3.fbd xpfd3.fbe xpfd3.fbe xpfd3.fbd xpfd3.fbd vss xpfd3.reft1 xpfd3.reft1 xpfd3.reft1 xpfd3.reft2 xpfd3.reft2 xpfd3.reft2 refout3 refout3 refout3 xpfd3.fbt1 xpfd3.fbt1 xpfd3.fbt1 xpfd3.fbt2 xpfd3.fbt2 xpfd3.fbt2 xpfd3.fbt3 xpfd3.fbt3 xpfd3.fbt3 xpfd3.upp xpfd3.upp xpfd3.upx xpfd3.upx xpfd3.upx xpfd3.rst xpfd3.rst xpfd3.upx xpfd3.rst xpfd3.upn xpfd3.upn xpfd3.upn xpfd3.upn xpfd3.upn xpfd3.refd xpfd3.ups xpfd3.ups xpfd3.dnp xpfd3.dnp xpfd3.dnx xpfd3.dnx xpfd3.dnx xpfd3.rst xpfd3.dnx xpfd3.dnn xpfd3.dnn xpfd3.dnn xpfd3.dnn xpfd3.dnn xpfd3.fbd xpfd3.dns xpfd3.dns xpfd3.upn xpfd3.upa xpfd3.upa xpfd3.upy xpfd3.upy xpfd3.upy xpfd3.dnn xpfd3.dna xpfd3.dna xpfd3.dny xpfd3.dny xpfd3.dny xpfd3.holdn xpfd3.holdn xpfd3.holdn xpfd3.holdf xpfd3.holdf xpfd3.holdn xpfd3.holdn hold xpfd3.pa xpfd3.pa xpfd3.upl xpfd3.pc xpfd3.pc xpfd3.pc xpfd3.dnl xpfd3.dnl xpfd3.pb xpfd3.pb xpfd3.pc xpfd3.pc xpfd3.upl xpfd3.pa xpfd3.dnt xpfd3.pb xpfd3.upt xpfd3.rst xpfd3.rst xpfd3.rst xpfd3.upl xpfd3.upl xpfd3.nh xpfd3.rst xpfd3.dnl xpfd3.dnl xpfd3.nh xpfd3.upt xpfd3.upt xpfd3.upl xpfd3.upt xpfd3.upc xpfd3.upc xpfd3.upc xpfd3.upg xpfd3.upg xpfd3.upg xpfd3.upe1 xpfd3.upe1 xpfd3.upe1 xpfd3.upe2 xpfd3.upe2 xpfd3.upe2 xpfd3.upv xpfd3.upv xpfd3.upv xpfd3.upj xpfd3.upj xpfd3.upj xpfd3.upv xpfd3.upw xpfd3.upw xpfd3.upw xpfd3.upd xpfd3.upd xpfd3.upd upb3 upb3 upb3 xpfd3.upg xpfd3.upq xpfd3.upq upb3 upb3 xpfd3.upq xpfd3.upr xpfd3.upr up3 up3 up3 xpfd3.upc up3 up3 xpfd3.upr up3 xpfd3.dnt xpfd3.dnt xpfd3.dnl xpfd3.dnt xpfd3.dnc xpfd3.dnc xpfd3.dnc xpfd3.dng xpfd3.dng xpfd3.dng xpfd3.dne1 xpfd3.dne1 xpfd3.dne1 xpfd3.dne2 xpfd3.dne2 xpfd3.dne2 xpfd3.dnv xpfd3.dnv xpfd3.dnv xpfd3.dnj xpfd3.dnj xpfd3.dnj xpfd3.dnv xpfd3.dnw xpfd3.dnw xpfd3.dnw xpfd3.dnd xpfd3.dnd xpfd3.dnd dnb3 dnb3 dnb3 xpfd3.dng xpfd3.dnq xpfd3.dnq dnb3 dnb3 xpfd3.dnq xpfd3.dnr xpfd3.dnr dn3 dn3 dn3 xpfd3.dnc dn3 dn3 xpfd3.dnr dn3 xpfd3.act xpfd3.act xpfd3.act xpfd3.act xpfd3.act xpfd3.upl xpfd3.wa xpfd3.wa xpfd3.wa xpfd3.wr xpfd3.wr xpfd3.wr xpfd3.wr xpfd3.act xpfd3.wb xpfd3.wc xpfd3.wc xpfd3.wc xpfd3.wd xpfd3.wd xpfd3.wd wide3 wide3 wide3 ibcp1 c1 c1 c1 ibcp1 c0 c0 c0 pump1 pump1 dn1 pump1 hold pump1 hold vmid1 vdd ibvm1 ibvm1 vdd vss ibvm1 vdd vc1 xmon1.la vdd vc1 vc1 vlo1 xmon1.lb vdd vlo1 vdd vss vss xmon1.la xmon1.la vss xmon1.lb vss vdd xmon1.lc vdd xmon1.lo vss vdd low1 low1 low1 xmon1.ht vss vc1 xmon1.ha vss vc1 vc1 vhi1 xmon1.hb vss vhi1 vhi1 vdd vdd xmon1.ha xmon1.ha vdd xmon1.hb vdd vss xmon1.hc vss high1 high1 high1 ibcp2 c1 ibcp2 c0 pump2 pump2 dn2 pump2 hold pump2 hold vmid2 vdd ibvm2 ibvm2 vdd vss ibvm2 vdd vc2 xmon2.la vdd vc2 vc2 vlo2 xmon2.lb vdd vlo2 vdd vss vss xmon2.la xmon2.la vss xmon2.lb vss vdd xmon2.lc vdd xmon2.lo vss vdd low2 low2 low2 xmon2.ht vss vc2 xmon2.ha vss vc2 vc2 vhi2 xmon2.hb vss vhi2 vhi2 vdd vdd xmon2.ha xmon2.ha vdd xmon2.hb vdd vss xmon2.hc vss high2 high2 high2 ibcp3 c1 ibcp3 c0 pump3 pump3 dn3 pump3 hold pump3 hold vmid3 vdd ibvm3 ibvm3 vdd vss ibvm3 vdd vc3 xmon3.la vdd vc3 vc3 vlo3 xmon3.lb vdd vlo3 vdd vss vss xmon3.la xmon3.la vss xmon3.lb vss vdd xmon3.lc vdd xmon3.lo vss vdd low3 low3 low3 xmon3.ht vss vc3 xmon3.ha vss vc3 vc3 vhi3 xmon3.hb vss vhi3 vhi3 vdd vdd xmon3.ha xmon3.ha vdd xmon3.hb vdd vss xmon3.hc vss high3 high3 high3 )
set lvb = ( ref1 vss vss vdd vdd xpfd1.refa vss xpfd1.refa vdd xpfd1.refe vdd xpfd1.refe vdd fb1 vss vss vdd vdd xpfd1.fba vss xpfd1.fba vdd xpfd1.fbe vdd xpfd1.fbe xpfd1.refa vss vdd xpfd1.reft1 vss vdd xpfd1.reft2 vss vdd xpfd1.fba vss vdd xpfd1.fbt1 vss vdd xpfd1.fbt2 vss vdd xpfd1.refd vdd xpfd1.rst xpfd1.upp vdd xpfd1.upp vdd vss vss xpfd1.upx vdd xpfd1.refd xpfd1.ups vss xpfd1.ups vss xpfd1.upx xpfd1.fbd vdd xpfd1.rst xpfd1.dnp vdd xpfd1.dnp vss xpfd1.dnx vdd xpfd1.fbd xpfd1.dns vss xpfd1.dns vss xpfd1.dnx xpfd1.upa vdd vss xpfd1.upx vss vdd xpfd1.dna vdd vss xpfd1.dnx vss vdd hold vss vss freeze vss freeze vdd vdd xpfd1.holdf vdd xpfd1.holdf vdd xpfd1.upl vdd vdd xpfd1.dnl xpfd1.pa vdd xpfd1.pa vdd xpfd1.dnl vdd xpfd1.upl xpfd1.pb xpfd1.pb xpfd1.dnt vdd xpfd1.upt vdd xpfd1.holdn xpfd1.upl xpfd1.nh xpfd1.nh vss vss xpfd1.dnl xpfd1.nh vss xpfd1.holdn xpfd1.upa vss xpfd1.upa xpfd1.upl xpfd1.upt vss vdd xpfd1.upl vss vdd xpfd1.upa vss vdd xpfd1.upe1 vss vdd vdd xpfd1.upe2 vss xpfd1.upe2 vss vdd xpfd1.upj xpfd1.upv vss vdd xpfd1.upj vss vdd xpfd1.upg xpfd1.upq vss xpfd1.upq vss xpfd1.upd vdd xpfd1.upd xpfd1.upc xpfd1.upw vdd xpfd1.upc xpfd1.upr vdd xpfd1.upr vss xpfd1.upw xpfd1.upg upb1 xpfd1.dna vss xpfd1.dna xpfd1.dnl xpfd1.dnt vss vdd xpfd1.dnl vss vdd xpfd1.dna vss vdd xpfd1.dne1 vss vdd vdd xpfd1.dne2 vss xpfd1.dne2 vss vdd xpfd1.dnj xpfd1.dnv vss vdd xpfd1.dnj vss vdd xpfd1.dng xpfd1.dnq vss xpfd1.dnq vss xpfd1.dnd vdd xpfd1.dnd xpfd1.dnc xpfd1.dnw vdd xpfd1.dnc xpfd1.dnr vdd xpfd1.dnr vss xpfd1.dnw xpfd1.dng dnb1 xpfd1.upl vdd xpfd1.dnl xpfd1.wa vss xpfd1.wa vss xpfd1.dnl xpfd1.upt xpfd1.act vdd xpfd1.wb vss xpfd1.wb vss xpfd1.wr vss vdd xpfd1.wc vss vdd xpfd1.wd vss vdd ref2 vss vss vdd vdd xpfd2.refa vss xpfd2.refa vdd xpfd2.refe vdd xpfd2.refe fb2 vss vss vdd vdd xpfd2.fba vss xpfd2.fba vdd xpfd2.fbe vdd xpfd2.fbe xpfd2.refa vss vdd xpfd2.reft1 vss vdd xpfd2.reft2 vss vdd xpfd2.fba vss vdd xpfd2.fbt1 vss vdd xpfd2.fbt2 vss vdd xpfd2.refd vdd xpfd2.rst xpfd2.upp vdd xpfd2.upp vdd vss vss xpfd2.upx vdd xpfd2.refd xpfd2.ups vss xpfd2.ups vss xpfd2.upx xpfd2.fbd vdd xpfd2.rst xpfd2.dnp vdd xpfd2.dnp vss xpfd2.dnx vdd xpfd2.fbd xpfd2.dns vss xpfd2.dns vss xpfd2.dnx xpfd2.upa vdd vss xpfd2.upx vss vdd xpfd2.dna vdd vss xpfd2.dnx vss vdd hold vss freeze freeze vdd xpfd2.holdf vdd xpfd2.holdf xpfd2.upl vdd vdd xpfd2.dnl xpfd2.pa vdd xpfd2.pa vdd xpfd2.dnl vdd xpfd2.upl xpfd2.pb xpfd2.pb xpfd2.dnt vdd xpfd2.upt vdd xpfd2.holdn xpfd2.upl xpfd2.nh xpfd2.nh vss vss xpfd2.dnl xpfd2.nh vss xpfd2.holdn xpfd2.upa vss xpfd2.upa xpfd2.upl xpfd2.upt vss vdd xpfd2.upl vss vdd xpfd2.upa vss vdd xpfd2.upe1 vss vdd vdd xpfd2.upe2 vss xpfd2.upe2 vss vdd xpfd2.upj xpfd2.upv vss vdd xpfd2.upj vss vdd xpfd2.upg xpfd2.upq vss xpfd2.upq vss xpfd2.upd vdd xpfd2.upd xpfd2.upc xpfd2.upw vdd xpfd2.upc xpfd2.upr vdd xpfd2.upr vss xpfd2.upw xpfd2.upg upb2 xpfd2.dna vss xpfd2.dna xpfd2.dnl xpfd2.dnt vss vdd xpfd2.dnl vss vdd xpfd2.dna vss vdd xpfd2.dne1 vss vdd vdd xpfd2.dne2 vss xpfd2.dne2 vss vdd xpfd2.dnj xpfd2.dnv vss vdd xpfd2.dnj vss vdd xpfd2.dng xpfd2.dnq vss xpfd2.dnq vss xpfd2.dnd vdd xpfd2.dnd xpfd2.dnc xpfd2.dnw vdd xpfd2.dnc xpfd2.dnr vdd xpfd2.dnr vss xpfd2.dnw xpfd2.dng dnb2 xpfd2.upl vdd xpfd2.dnl xpfd2.wa vss xpfd2.wa vss xpfd2.dnl xpfd2.upt xpfd2.act vdd xpfd2.wb vss xpfd2.wb vss xpfd2.wr vss vdd xpfd2.wc vss vdd xpfd2.wd vss vdd ref3 vss vss vdd vdd xpfd3.refa vss xpfd3.refa vdd xpfd3.refe vdd xpfd3.refe fb3 vss vss vdd vdd xpfd3.fba vss xpfd3.fba vdd xpfd3.fbe vdd xpfd3.fbe xpfd3.refa vss vdd xpfd3.reft1 vss vdd xpfd3.reft2 vss vdd xpfd3.fba vss vdd xpfd3.fbt1 vss vdd xpfd3.fbt2 vss vdd xpfd3.refd vdd xpfd3.rst xpfd3.upp vdd xpfd3.upp vdd vss vss xpfd3.upx vdd xpfd3.refd xpfd3.ups vss xpfd3.ups vss xpfd3.upx xpfd3.fbd vdd xpfd3.rst xpfd3.dnp vdd xpfd3.dnp vss xpfd3.dnx vdd xpfd3.fbd xpfd3.dns vss xpfd3.dns vss xpfd3.dnx xpfd3.upa vdd vss xpfd3.upx vss vdd xpfd3.dna vdd vss xpfd3.dnx vss vdd hold vss freeze freeze vdd xpfd3.holdf vdd xpfd3.holdf xpfd3.upl vdd vdd xpfd3.dnl xpfd3.pa vdd xpfd3.pa vdd xpfd3.dnl vdd xpfd3.upl xpfd3.pb xpfd3.pb xpfd3.dnt vdd xpfd3.upt vdd xpfd3.holdn xpfd3.upl xpfd3.nh xpfd3.nh vss vss xpfd3.dnl xpfd3.nh vss xpfd3.holdn xpfd3.upa vss xpfd3.upa xpfd3.upl xpfd3.upt vss vdd xpfd3.upl vss vdd xpfd3.upa vss vdd xpfd3.upe1 vss vdd vdd xpfd3.upe2 vss xpfd3.upe2 vss vdd xpfd3.upj xpfd3.upv vss vdd xpfd3.upj vss vdd xpfd3.upg xpfd3.upq vss xpfd3.upq vss xpfd3.upd vdd xpfd3.upd xpfd3.upc xpfd3.upw vdd xpfd3.upc xpfd3.upr vdd xpfd3.upr vss xpfd3.upw xpfd3.upg upb3 xpfd3.dna vss xpfd3.dna xpfd3.dnl xpfd3.dnt vss vdd xpfd3.dnl vss vdd xpfd3.dna vss vdd xpfd3.dne1 vss vdd vdd xpfd3.dne2 vss xpfd3.dne2 vss vdd xpfd3.dnj xpfd3.dnv vss vdd xpfd3.dnj vss vdd xpfd3.dng xpfd3.dnq vss xpfd3.dnq vss xpfd3.dnd vdd xpfd3.dnd xpfd3.dnc xpfd3.dnw vdd xpfd3.dnc xpfd3.dnr vdd xpfd3.dnr vss xpfd3.dnw xpfd3.dng dnb3 xpfd3.upl vdd xpfd3.dnl xpfd3.wa vss xpfd3.wa vss xpfd3.dnl xpfd3.upt xpfd3.act vdd xpfd3.wb vss xpfd3.wb vss xpfd3.wr vss vdd xpfd3.wc vss vdd xpfd3.wd vss vdd vdd vss vdd ibcp1 vss vss vdd ibcp1 upb1 vdd pump1 vss pump1 vmid1 vmid1 vss vmid1 vdd xmon1.vbn xmon1.vbn xmon1.vbn xmon1.lt xmon1.lt xmon1.la xmon1.lt xmon1.la xmon1.lt vdd xmon1.lb xmon1.lt xmon1.lb xmon1.lt vlo1 xmon1.la xmon1.lb xmon1.lb xmon1.lc xmon1.lc xmon1.lo xmon1.lo xmon1.lc xmon1.lo xmon1.lo xmon1.lp xmon1.lp xmon1.lp xmon1.lp vss vdd xmon1.vbn xmon1.ht xmon1.ha xmon1.ht xmon1.ha xmon1.ht vss xmon1.hb xmon1.ht xmon1.hb xmon1.ht vss xmon1.ha xmon1.hb xmon1.hb xmon1.hc xmon1.hc xmon1.ho xmon1.ho xmon1.hc xmon1.ho xmon1.ho xmon1.ho vss vdd vdd ibcp2 vss ibcp2 upb2 vdd pump2 vss pump2 vmid2 vmid2 vss vmid2 vdd xmon2.vbn xmon2.vbn xmon2.vbn xmon2.lt xmon2.lt xmon2.la xmon2.lt xmon2.la xmon2.lt vdd xmon2.lb xmon2.lt xmon2.lb xmon2.lt vlo2 xmon2.la xmon2.lb xmon2.lb xmon2.lc xmon2.lc xmon2.lo xmon2.lo xmon2.lc xmon2.lo xmon2.lo xmon2.lp xmon2.lp xmon2.lp xmon2.lp vss vdd xmon2.vbn xmon2.ht xmon2.ha xmon2.ht xmon2.ha xmon2.ht vss xmon2.hb xmon2.ht xmon2.hb xmon2.ht vss xmon2.ha xmon2.hb xmon2.hb xmon2.hc xmon2.hc xmon2.ho xmon2.ho xmon2.hc xmon2.ho xmon2.ho xmon2.ho vss vdd vdd ibcp3 vss ibcp3 upb3 vdd pump3 vss pump3 vmid3 vmid3 vss vmid3 vdd xmon3.vbn xmon3.vbn xmon3.vbn xmon3.lt xmon3.lt xmon3.la xmon3.lt xmon3.la xmon3.lt vdd xmon3.lb xmon3.lt xmon3.lb xmon3.lt vlo3 xmon3.la xmon3.lb xmon3.lb xmon3.lc xmon3.lc xmon3.lo xmon3.lo xmon3.lc xmon3.lo xmon3.lo xmon3.lp xmon3.lp xmon3.lp xmon3.lp vss vdd xmon3.vbn xmon3.ht xmon3.ha xmon3.ht xmon3.ha xmon3.ht vss xmon3.hb xmon3.ht xmon3.hb xmon3.ht vss xmon3.ha xmon3.hb xmon3.hb xmon3.hc xmon3.hc xmon3.ho xmon3.ho xmon3.hc xmon3.ho xmon3.ho xmon3.ho vss vdd )
let lv_max = 0
let k = 1
repeat 942
  let m = vecmax(abs(v($lva[$&k])-v($lvb[$&k])))
  let lv_max = (lv_max+m+abs(lv_max-m))/2
  let k = k+1
end
print lv_max
.endc
.end
