power-up of the divider chain with vcc and vdd ramping from 0 V
.param tcc=0 tdd=80n tbias=160n tramp=20n
* The operating point search starts with gmin stepping, and 1 GOhm from every node to ground
* gives the floating TSPC nodes a DC value. Without both it ended in NaN for some settings.
.options noopiter rshunt=1e9
.nodeset v(xbias.diode)=0.85 v(vbn)=0.85

* SUPPLIES
vcc vcc 0 pwl(0 0 {tcc} 0 {tcc+tramp} {vcc})
vdd vdd 0 pwl(0 0 {tdd} 0 {tdd+tramp} {vdd})
vground ground 0 0

* BIAS STAND-IN
* As in the chain testbench, with the feed ramped to switch the tails on late.
.subckt bias_standin vcc vss vbn
vfeed feed vss pwl(0 0 {tbias} 0 {tbias+tramp} 10)
xr feed diode vss rppd w=0.5u l=35u
xdiode diode diode emitter vss npn13G2 Nx=1 selft=0
xdegeneration emitter vss vss rppd w=5u l=1.7u
ebuffer vbn vss diode vss 1
.ends bias_standin
xbias vcc 0 vbn bias_standin

* RING TAP STAND-IN
* The ring is not running. Its collectors sit 125 mV below vcc, split by 40 mV so that the
* divider rests in one state.
vcp vcc bp 0.105
vcn vcc bn 0.145
xqtp vcc bp ckp 0 npn13G2 Nx=1 selft=0
xqtn vcc bn ckn 0 npn13G2 Nx=1 selft=0
xrtp ckp 0 0 rppd w=1u l=14u
xrtn ckn 0 0 rppd w=1u l=14u
cwckp ckp 0 10f
cwckn ckn 0 10f

* CHAIN
xdiv vcc 0 vbn ckp ckn dp dn vp_div4
cwdp dp 0 10f
cwdn dn 0 10f
xc2c vcc vdd 0 vbn dp dn clk vp_c2c
cwclk clk 0 15f
vdiv0 div0 0 0
vdiv1 div1 0 0
xtspc vdd 0 clk div0 div1 fb vp_tspc
cwfb fb 0 10f
xmla l1 fb 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlb l1 fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlc l2 l1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmld l2 l1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1

* DEVICE TERMINALS
set npnnodes = ( )
set npnnodes = ( $npnnodes xdiv.m1n xdiv.m1d )
set npnnodes = ( $npnnodes xdiv.m1p xdiv.m1d )
set npnnodes = ( $npnnodes xdiv.m1n xdiv.m1h )
set npnnodes = ( $npnnodes xdiv.m1p xdiv.m1h )
set npnnodes = ( $npnnodes xdiv.m1d xdiv.m1t )
set npnnodes = ( $npnnodes xdiv.m1h xdiv.m1t )
set npnnodes = ( $npnnodes xdiv.m1t xdiv.m1e )
set npnnodes = ( $npnnodes xdiv.s1n xdiv.s1d )
set npnnodes = ( $npnnodes xdiv.s1p xdiv.s1d )
set npnnodes = ( $npnnodes xdiv.s1n xdiv.s1h )
set npnnodes = ( $npnnodes xdiv.s1p xdiv.s1h )
set npnnodes = ( $npnnodes xdiv.s1d xdiv.s1t )
set npnnodes = ( $npnnodes xdiv.s1h xdiv.s1t )
set npnnodes = ( $npnnodes xdiv.s1t xdiv.s1e )
set npnnodes = ( $npnnodes vcc xdiv.fp )
set npnnodes = ( $npnnodes vcc xdiv.fn )
set npnnodes = ( $npnnodes xdiv.fpd xdiv.fpe )
set npnnodes = ( $npnnodes xdiv.fnd xdiv.fne )
set npnnodes = ( $npnnodes xdiv.m2n xdiv.m2d )
set npnnodes = ( $npnnodes xdiv.m2p xdiv.m2d )
set npnnodes = ( $npnnodes xdiv.m2n xdiv.m2h )
set npnnodes = ( $npnnodes xdiv.m2p xdiv.m2h )
set npnnodes = ( $npnnodes xdiv.m2d xdiv.m2t )
set npnnodes = ( $npnnodes xdiv.m2h xdiv.m2t )
set npnnodes = ( $npnnodes xdiv.m2t xdiv.m2e )
set npnnodes = ( $npnnodes dn xdiv.s2d )
set npnnodes = ( $npnnodes dp xdiv.s2d )
set npnnodes = ( $npnnodes dn xdiv.s2h )
set npnnodes = ( $npnnodes dp xdiv.s2h )
set npnnodes = ( $npnnodes xdiv.s2d xdiv.s2t )
set npnnodes = ( $npnnodes xdiv.s2h xdiv.s2t )
set npnnodes = ( $npnnodes xdiv.s2t xdiv.s2e )
set npnnodes = ( $npnnodes vcc xc2c.fp )
set npnnodes = ( $npnnodes vcc xc2c.fn )
set c2cnodes = ( )
set c2cnodes = ( $c2cnodes xc2c.vb xc2c.vb ground ground )
set c2cnodes = ( $c2cnodes xc2c.vb xc2c.vb vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.a1 xc2c.gp vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.a1 xc2c.gp ground ground )
set c2cnodes = ( $c2cnodes xc2c.b1 xc2c.gn vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.b1 xc2c.gn ground ground )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.a1 vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.a1 ground ground )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.b1 vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.b1 ground ground )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.b2 vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.a2 xc2c.b2 ground ground )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.a2 vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.b2 xc2c.a2 ground ground )
set c2cnodes = ( $c2cnodes clk xc2c.b2 ground ground )
set c2cnodes = ( $c2cnodes clk xc2c.b2 vdd vdd )
set c2cnodes = ( $c2cnodes xc2c.dum xc2c.a2 ground ground )
set c2cnodes = ( $c2cnodes xc2c.dum xc2c.a2 vdd vdd )
set tspcnodes = ( )
set tspcnodes = ( $tspcnodes xtspc.div1b div1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.div1b div1 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.sel div0 ground ground )
set tspcnodes = ( $tspcnodes xtspc.sel div1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.selx div0 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.sel div1 xtspc.selx vdd )
set tspcnodes = ( $tspcnodes xtspc.nsel xtspc.sel ground ground )
set tspcnodes = ( $tspcnodes xtspc.nsel xtspc.sel vdd vdd )
set tspcnodes = ( $tspcnodes vdd vdd xtspc.zt ground )
set tspcnodes = ( $tspcnodes xtspc.zt vdd ground ground )
set tspcnodes = ( $tspcnodes xtspc.ckb xtspc.clkf ground ground )
set tspcnodes = ( $tspcnodes xtspc.ckb xtspc.clkf vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.clkf vdd xtspc.ck ground )
set tspcnodes = ( $tspcnodes xtspc.clkf ground xtspc.ck vdd )
set tspcnodes = ( $tspcnodes xtspc.t3 xtspc.q3b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.t3 xtspc.div1b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.t3 xtspc.q3b xtspc.t3x ground )
set tspcnodes = ( $tspcnodes xtspc.t3x xtspc.div1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.t3x xtspc.div1b xtspc.zt vdd )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.q4b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.nsel vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.q4b xtspc.t4x ground )
set tspcnodes = ( $tspcnodes xtspc.t4x xtspc.nsel ground ground )
set tspcnodes = ( $tspcnodes xtspc.t4x xtspc.nsel xtspc.zt vdd )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.t4 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.t3 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.t4 xtspc.d1x ground )
set tspcnodes = ( $tspcnodes xtspc.d1x xtspc.t3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.d1x xtspc.t3 xtspc.zt vdd )
set tspcnodes = ( $tspcnodes xtspc.c13 xtspc.q3b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.c13 xtspc.q1b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.c13 xtspc.q3b xtspc.c13x ground )
set tspcnodes = ( $tspcnodes xtspc.c13x xtspc.q1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.c13x xtspc.q1b xtspc.zt vdd )
set tspcnodes = ( $tspcnodes xtspc.d3b xtspc.c13 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.d3b xtspc.q2 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.d3b xtspc.c13 xtspc.d3bx ground )
set tspcnodes = ( $tspcnodes xtspc.d3bx xtspc.q2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.d3bx xtspc.q2b xtspc.d3b ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.d3b ground ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.d3b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.ckb xtspc.xflop1.m ground )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.ck xtspc.xflop1.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.xflop1.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.xflop1.m vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.xflop1.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.xflop1.mb vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.ck xtspc.xflop1.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.ckb xtspc.xflop1.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.ck xtspc.q1b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.ckb xtspc.q1b vdd )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.q1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.q1b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.q1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.q1 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.ckb xtspc.q1b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.ck xtspc.q1b vdd )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.ckb xtspc.xflop2.m ground )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.ck xtspc.xflop2.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.xflop2.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.xflop2.m vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.xflop2.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.xflop2.mb vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.ck xtspc.xflop2.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.ckb xtspc.xflop2.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.ck xtspc.q2b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.ckb xtspc.q2b vdd )
set tspcnodes = ( $tspcnodes xtspc.q2 xtspc.q2b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q2 xtspc.q2b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.q2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.q2 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.ckb xtspc.q2b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.ck xtspc.q2b vdd )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.ckb xtspc.xflop3.m ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.ck xtspc.xflop3.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.xflop3.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.xflop3.m vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.xflop3.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.xflop3.mb vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.ck xtspc.xflop3.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.ckb xtspc.xflop3.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.ck xtspc.q3b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.ckb xtspc.q3b vdd )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.q3b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.q3b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.q3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.q3 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.ckb xtspc.q3b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.ck xtspc.q3b vdd )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.ckb xtspc.xflop4.m ground )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.ck xtspc.xflop4.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.xflop4.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.xflop4.m vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.xflop4.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.xflop4.mb vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.ck xtspc.xflop4.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.ckb xtspc.xflop4.m vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.ck xtspc.q4b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.ckb xtspc.q4b vdd )
set tspcnodes = ( $tspcnodes xtspc.q4 xtspc.q4b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q4 xtspc.q4b vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.q4 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.q4 vdd vdd )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.ckb xtspc.q4b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.ck xtspc.q4b vdd )
set tspcnodes = ( $tspcnodes fb xtspc.q1 ground ground )
set tspcnodes = ( $tspcnodes fb xtspc.q1 vdd vdd )
set lv_c2c_all = 0
set lv_tspc_all = 0
set vce_all = 0

* ORDERS
* vcc first, vdd first, and both supplies with the bias at once.
foreach order 1 2 3
  if $order = 1
    alterparam tcc = 0
    alterparam tdd = 80n
    alterparam tbias = 160n
  end
  if $order = 2
    alterparam tcc = 80n
    alterparam tdd = 0
    alterparam tbias = 160n
  end
  if $order = 3
    alterparam tcc = 0
    alterparam tdd = 0
    alterparam tbias = 0
  end
  reset
  tran 10p 250n 0 10p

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

  * Vce is judged once both supplies and the bias have settled.
  let settled = time gt 230n
  let vce = 0
  let k = 0
  foreach node $npnnodes
    let k = k+1
  end
  let count = k
  let k = 1
  while k le count
    let k1 = k+1
    let w = vecmax(settled*(v($npnnodes[$&k])-v($npnnodes[$&k1])))
    let vce = vce+(w-vce)*(w gt vce)
    let k = k+2
  end
  let previous = $vce_all
  if vce > previous
    set vce_all = "$&vce"
  end
  destroy all
end

echo "vce_max = $vce_all"
echo "lv_c2c_max = $lv_c2c_all"
echo "lv_tspc_max = $lv_tspc_all"
let lv_max = $lv_c2c_all
let lv_tspc = $lv_tspc_all
if lv_tspc > lv_max
  let lv_max = lv_tspc
end
echo "lv_max = $&lv_max"
.endc
.end
