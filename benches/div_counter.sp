divider chain at 4.2 GHz in each ratio, device levels only
.param fin=4.2e9 d0=0 d1=1
* SUPPLIES
* Every source starts at 0 V and ramps in 2 ns, so the operating point is the trivial one. A DC
* operating point of the running chain ended in NaN for some settings and corners.
vring vring 0 pwl(0 0 2n {vcc})
vccd vccd 0 pwl(0 0 2n {vcc})
vccc vccc 0 pwl(0 0 2n {vcc})
vddc vddc 0 pwl(0 0 2n {vdd})
vddt vddt 0 pwl(0 0 2n {vdd})
vddl vddl 0 pwl(0 0 2n {vdd})
vground ground 0 0
vhalf half 0 pwl(0 0 2n {vdd/2})

* BIAS STAND-IN
* The vbn diode is fed from 10 V through rppd, so its current tracks rppd as Vbg/R does in
* vp_bias. Stand-in transistors run without self-heating, because driven straight from ideal
* sources they can turn the operating point search to NaN.
.subckt bias_standin vcc vss vbn
vfeed feed vss pwl(0 0 2n 10)
xr feed diode vss rppd w=0.5u l=35u
xdiode diode diode emitter vss npn13G2 Nx=1 selft=0
xdegeneration emitter vss vss rppd w=5u l=1.7u
ebuffer vbn vss diode vss 1
.ends bias_standin
xbias vring 0 vbn bias_standin

* RING TAP STAND-IN
vcm cm 0 pwl(0 0 2n {vcc-0.125})
vsp sp cm sin(0 0.125 {fin})
vsn sn cm sin(0 -0.125 {fin})
rsp sp bp 50
rsn sn bn 50
xqtp vring bp ckp 0 npn13G2 Nx=1 selft=0
xqtn vring bn ckn 0 npn13G2 Nx=1 selft=0
xrtp ckp 0 0 rppd w=1u l=14u
xrtn ckn 0 0 rppd w=1u l=14u
cwckp ckp 0 10f
cwckn ckn 0 10f

* CHAIN
xdiv vccd 0 vbn ckp ckn dp dn vp_div4
cwdp dp 0 10f
cwdn dn 0 10f
xc2c vccc vddc 0 vbn dp dn clk vp_c2c
cwclk clk 0 15f
vdiv0 div0 0 pwl(0 0 2n {d0*vdd})
vdiv1 div1 0 pwl(0 0 2n {d1*vdd})
xtspc vddt 0 clk div0 div1 fb vp_tspc

* PFD INPUT STAND-IN
cwfb fb 0 10f
xmla l1 fb 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlb l1 fb vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlc l2 l1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmld l2 l1 vddl vddl sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1

* DEVICE TERMINALS
* The four terminals of every sg13_lv device in the converter and the counter.
set c2cnodes = ( )
set c2cnodes = ( $c2cnodes xc2c.vb xc2c.vb ground ground )
set c2cnodes = ( $c2cnodes xc2c.vb xc2c.vb vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.a1 xc2c.gp vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.a1 xc2c.gp ground ground )
set c2cnodes = ( $c2cnodes xc2c.b1 xc2c.gn vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.b1 xc2c.gn ground ground )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.a1 vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.a1 ground ground )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.b1 vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.b1 ground ground )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.b2 vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.b2 ground ground )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.a2 vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.a2 ground ground )
set c2cnodes = ( $c2cnodes clk xc2c.b2 ground ground )
set c2cnodes = ( $c2cnodes clk xc2c.b2 vddc vddc )
set c2cnodes = ( $c2cnodes xc2c.dum xc2c.a2 ground ground )
set c2cnodes = ( $c2cnodes xc2c.dum xc2c.a2 vddc vddc )
set tspcnodes = ( )
set tspcnodes = ( $tspcnodes xtspc.div1b div1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.div1b div1 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sel div0 ground ground )
set tspcnodes = ( $tspcnodes xtspc.sel div1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.selx div0 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sel div1 xtspc.selx vddt )
set tspcnodes = ( $tspcnodes xtspc.nsel xtspc.sel ground ground )
set tspcnodes = ( $tspcnodes xtspc.nsel xtspc.sel vddt vddt )
set tspcnodes = ( $tspcnodes vddt vddt xtspc.zt ground )
set tspcnodes = ( $tspcnodes xtspc.zt vddt ground ground )
set tspcnodes = ( $tspcnodes xtspc.ckb xtspc.clkf ground ground )
set tspcnodes = ( $tspcnodes xtspc.ckb xtspc.clkf vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.clkf vddt xtspc.ck ground )
set tspcnodes = ( $tspcnodes xtspc.clkf ground xtspc.ck vddt )
set tspcnodes = ( $tspcnodes xtspc.t3 xtspc.q3b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.t3 xtspc.div1b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.t3 xtspc.q3b xtspc.t3x ground )
set tspcnodes = ( $tspcnodes xtspc.t3x xtspc.div1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.q4b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.nsel vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.q4b xtspc.t4x ground )
set tspcnodes = ( $tspcnodes xtspc.t4x xtspc.nsel ground ground )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.t4 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.t3 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.t4 xtspc.d1x ground )
set tspcnodes = ( $tspcnodes xtspc.d1x xtspc.t3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.d1x xtspc.t3 xtspc.zt vddt )
set tspcnodes = ( $tspcnodes xtspc.c13 xtspc.q3b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.c13 xtspc.q1b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.c13 xtspc.q3b xtspc.c13x ground )
set tspcnodes = ( $tspcnodes xtspc.c13x xtspc.q1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.c13x xtspc.q1b xtspc.zt vddt )
set tspcnodes = ( $tspcnodes xtspc.d3b xtspc.c13 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.d3b xtspc.q2 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.d3b xtspc.c13 xtspc.d3bx ground )
set tspcnodes = ( $tspcnodes xtspc.d3bx xtspc.q2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.d3bx xtspc.q2b xtspc.d3b ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.d3b ground ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.d3b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.ckb xtspc.m1 ground )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.ck xtspc.m1 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb1 xtspc.m1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mb1 xtspc.m1 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf1 xtspc.mb1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mf1 xtspc.mb1 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf1 xtspc.ck xtspc.m1 ground )
set tspcnodes = ( $tspcnodes xtspc.mf1 xtspc.ckb xtspc.m1 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb1 xtspc.ck xtspc.q1b ground )
set tspcnodes = ( $tspcnodes xtspc.mb1 xtspc.ckb xtspc.q1b vddt )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.q1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.q1b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf1 xtspc.q1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.sf1 xtspc.q1 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf1 xtspc.ckb xtspc.q1b ground )
set tspcnodes = ( $tspcnodes xtspc.sf1 xtspc.ck xtspc.q1b vddt )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.ckb xtspc.m2 ground )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.ck xtspc.m2 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb2 xtspc.m2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mb2 xtspc.m2 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf2 xtspc.mb2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mf2 xtspc.mb2 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf2 xtspc.ck xtspc.m2 ground )
set tspcnodes = ( $tspcnodes xtspc.mf2 xtspc.ckb xtspc.m2 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb2 xtspc.ck xtspc.q2b ground )
set tspcnodes = ( $tspcnodes xtspc.mb2 xtspc.ckb xtspc.q2b vddt )
set tspcnodes = ( $tspcnodes xtspc.q2 xtspc.q2b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q2 xtspc.q2b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf2 xtspc.q2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.sf2 xtspc.q2 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf2 xtspc.ckb xtspc.q2b ground )
set tspcnodes = ( $tspcnodes xtspc.sf2 xtspc.ck xtspc.q2b vddt )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.ckb xtspc.m3 ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.ck xtspc.m3 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb3 xtspc.m3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mb3 xtspc.m3 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf3 xtspc.mb3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mf3 xtspc.mb3 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf3 xtspc.ck xtspc.m3 ground )
set tspcnodes = ( $tspcnodes xtspc.mf3 xtspc.ckb xtspc.m3 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb3 xtspc.ck xtspc.q3b ground )
set tspcnodes = ( $tspcnodes xtspc.mb3 xtspc.ckb xtspc.q3b vddt )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.q3b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.q3b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf3 xtspc.q3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.sf3 xtspc.q3 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf3 xtspc.ckb xtspc.q3b ground )
set tspcnodes = ( $tspcnodes xtspc.sf3 xtspc.ck xtspc.q3b vddt )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.ckb xtspc.m4 ground )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.ck xtspc.m4 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb4 xtspc.m4 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mb4 xtspc.m4 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf4 xtspc.mb4 ground ground )
set tspcnodes = ( $tspcnodes xtspc.mf4 xtspc.mb4 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.mf4 xtspc.ck xtspc.m4 ground )
set tspcnodes = ( $tspcnodes xtspc.mf4 xtspc.ckb xtspc.m4 vddt )
set tspcnodes = ( $tspcnodes xtspc.mb4 xtspc.ck xtspc.q4b ground )
set tspcnodes = ( $tspcnodes xtspc.mb4 xtspc.ckb xtspc.q4b vddt )
set tspcnodes = ( $tspcnodes xtspc.q4 xtspc.q4b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q4 xtspc.q4b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf4 xtspc.q4 ground ground )
set tspcnodes = ( $tspcnodes xtspc.sf4 xtspc.q4 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.sf4 xtspc.ckb xtspc.q4b ground )
set tspcnodes = ( $tspcnodes xtspc.sf4 xtspc.ck xtspc.q4b vddt )
set tspcnodes = ( $tspcnodes fb xtspc.q1 ground ground )
set tspcnodes = ( $tspcnodes fb xtspc.q1 vddt vddt )
set lv_c2c_all = 0
set lv_tspc_all = 0

* RATIOS
* One run a ratio at the top of the required input range. The period of fb is averaged over
* four periods after 12 ns, and every terminal pair of every device is checked over
* the whole run, start-up included.
foreach ratio 24 28 32
  if $ratio = 24
    alterparam d0 = 0
    alterparam d1 = 0
  end
  if $ratio = 28
    alterparam d0 = 1
    alterparam d1 = 0
  end
  if $ratio = 32
    alterparam d0 = 0
    alterparam d1 = 1
  end
  reset
  let tin = 1/4.2e9
  let tstop = 12e-9+5.5*$ratio*tin
  tran 4p $&tstop 0 4p
  let vth = vecmax(v(half))
  let e1 = -1
  meas tran e1 when v(fb)=$&vth rise=1 td=12n
  let e5 = -1
  meas tran e5 when v(fb)=$&vth rise=5 td=12n
  let period = (e5-e1)/4/tin
  let period = period*(e1 gt 0)*(e5 gt 0)
  echo "period_{$ratio} = $&period"

  let lv = 0
  let k = 0
  foreach node $c2cnodes
    let k = k+1
  end
  let count = k
  let k = 1
  while k le count
    let k1 = k+1
    let k2 = k+2
    let k3 = k+3
    let w = vecmax(abs(v($c2cnodes[$&k])-v($c2cnodes[$&k1])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($c2cnodes[$&k])-v($c2cnodes[$&k2])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($c2cnodes[$&k])-v($c2cnodes[$&k3])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($c2cnodes[$&k1])-v($c2cnodes[$&k2])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($c2cnodes[$&k1])-v($c2cnodes[$&k3])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($c2cnodes[$&k2])-v($c2cnodes[$&k3])))
    let lv = lv+(w-lv)*(w gt lv)
    let k = k+4
  end
  let previous = $lv_c2c_all
  if lv > previous
    set lv_c2c_all = "$&lv"
  end
  let lv = 0
  let k = 0
  foreach node $tspcnodes
    let k = k+1
  end
  let count = k
  let k = 1
  while k le count
    let k1 = k+1
    let k2 = k+2
    let k3 = k+3
    let w = vecmax(abs(v($tspcnodes[$&k])-v($tspcnodes[$&k1])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($tspcnodes[$&k])-v($tspcnodes[$&k2])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($tspcnodes[$&k])-v($tspcnodes[$&k3])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($tspcnodes[$&k1])-v($tspcnodes[$&k2])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($tspcnodes[$&k1])-v($tspcnodes[$&k3])))
    let lv = lv+(w-lv)*(w gt lv)
    let w = vecmax(abs(v($tspcnodes[$&k2])-v($tspcnodes[$&k3])))
    let lv = lv+(w-lv)*(w gt lv)
    let k = k+4
  end
  let previous = $lv_tspc_all
  if lv > previous
    set lv_tspc_all = "$&lv"
  end
  destroy all
end

echo "lv_c2c_max = $lv_c2c_all"
echo "lv_tspc_max = $lv_tspc_all"
.endc
.end
