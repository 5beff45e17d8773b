divider chain from the ring tap to the feedback clock
.param fin=3.2e9 d0=0 d1=1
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
* Collector and emitter of every npn13G2, then the four terminals of every sg13_lv device.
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
set npnnodes = ( $npnnodes vccd xdiv.fp )
set npnnodes = ( $npnnodes vccd xdiv.fn )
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
set npnnodes = ( $npnnodes vccc xc2c.fp )
set npnnodes = ( $npnnodes vccc xc2c.fn )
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
set tspcnodes = ( $tspcnodes xtspc.t3x xtspc.div1b xtspc.zt vddt )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.q4b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.nsel vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.t4 xtspc.q4b xtspc.t4x ground )
set tspcnodes = ( $tspcnodes xtspc.t4x xtspc.nsel ground ground )
set tspcnodes = ( $tspcnodes xtspc.t4x xtspc.nsel xtspc.zt vddt )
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
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.ckb xtspc.xflop1.m ground )
set tspcnodes = ( $tspcnodes xtspc.d1 xtspc.ck xtspc.xflop1.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.xflop1.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.xflop1.m vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.xflop1.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.xflop1.mb vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.ck xtspc.xflop1.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mf xtspc.ckb xtspc.xflop1.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.ck xtspc.q1b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.mb xtspc.ckb xtspc.q1b vddt )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.q1b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.q1b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.q1 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.q1 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.ckb xtspc.q1b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop1.sf xtspc.ck xtspc.q1b vddt )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.ckb xtspc.xflop2.m ground )
set tspcnodes = ( $tspcnodes xtspc.q1 xtspc.ck xtspc.xflop2.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.xflop2.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.xflop2.m vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.xflop2.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.xflop2.mb vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.ck xtspc.xflop2.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mf xtspc.ckb xtspc.xflop2.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.ck xtspc.q2b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.mb xtspc.ckb xtspc.q2b vddt )
set tspcnodes = ( $tspcnodes xtspc.q2 xtspc.q2b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q2 xtspc.q2b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.q2 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.q2 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.ckb xtspc.q2b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop2.sf xtspc.ck xtspc.q2b vddt )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.ckb xtspc.xflop3.m ground )
set tspcnodes = ( $tspcnodes xtspc.d3 xtspc.ck xtspc.xflop3.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.xflop3.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.xflop3.m vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.xflop3.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.xflop3.mb vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.ck xtspc.xflop3.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mf xtspc.ckb xtspc.xflop3.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.ck xtspc.q3b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.mb xtspc.ckb xtspc.q3b vddt )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.q3b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.q3b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.q3 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.q3 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.ckb xtspc.q3b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop3.sf xtspc.ck xtspc.q3b vddt )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.ckb xtspc.xflop4.m ground )
set tspcnodes = ( $tspcnodes xtspc.q3 xtspc.ck xtspc.xflop4.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.xflop4.m ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.xflop4.m vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.xflop4.mb ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.xflop4.mb vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.ck xtspc.xflop4.m ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mf xtspc.ckb xtspc.xflop4.m vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.ck xtspc.q4b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.mb xtspc.ckb xtspc.q4b vddt )
set tspcnodes = ( $tspcnodes xtspc.q4 xtspc.q4b ground ground )
set tspcnodes = ( $tspcnodes xtspc.q4 xtspc.q4b vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.q4 ground ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.q4 vddt vddt )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.ckb xtspc.q4b ground )
set tspcnodes = ( $tspcnodes xtspc.xflop4.sf xtspc.ck xtspc.q4b vddt )
set tspcnodes = ( $tspcnodes fb xtspc.q1 ground ground )
set tspcnodes = ( $tspcnodes fb xtspc.q1 vddt vddt )
set vce_all = 0
set lv_c2c_all = 0
set lv_tspc_all = 0

* SWEEP
* Each ratio walks the frequency list up from 1.8 GHz and down from 4.6 GHz, and each walk stops
* at the first frequency where four feedback periods are each exactly N input periods. Periods
* are counted after 12 ns, once the converter's coupling has settled. The first entry of the
* N = 32 pass is the 3.2 GHz run that gives duty, currents and levels.
* Steps are held at 4 ps whatever the frequency, because with npn13G2 self-heating longer
* steps end some runs with a timestep-too-small abort.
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
  set phase = 1
  if $ratio = 32
    set phase = 0
  end
  set fmin = 0
  set fmax = 0
  set index = 0
  foreach f 3.2e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9 4.2e9 4.4e9 4.6e9 4.6e9 4.4e9 4.2e9 4.0e9 3.8e9 3.6e9 3.4e9 3.2e9 3.0e9 2.8e9 2.6e9 2.4e9 2.2e9 2.0e9 1.8e9
    let index = $index + 1
    set index = "$&index"
    if ($index = 17) & ($phase = 1)
      set phase = 2
    end
    set run = 0
    if ($index = 1) & ($phase = 0)
      set run = 1
    end
    if ($index > 1) & ($index < 17) & ($phase = 1)
      set run = 1
    end
    if ($index > 16) & ($phase = 2)
      set run = 1
    end
    if $run = 1

      * RUN
      alterparam fin = $f
      reset
      let tin = 1/$f
      let tfb = $ratio*tin
      let tstop = 12e-9+5.5*tfb
      tran 4p $&tstop 0 4p
      let vth = vecmax(v(half))
      let e1 = -1
      meas tran e1 when v(fb)=$&vth rise=1 td=12n
      let e2 = -1
      meas tran e2 when v(fb)=$&vth rise=2 td=12n
      let e3 = -1
      meas tran e3 when v(fb)=$&vth rise=3 td=12n
      let e4 = -1
      meas tran e4 when v(fb)=$&vth rise=4 td=12n
      let e5 = -1
      meas tran e5 when v(fb)=$&vth rise=5 td=12n
      let slip = (abs(e2-e1-tfb) gt 0.25*tin)+(abs(e3-e2-tfb) gt 0.25*tin)+(abs(e4-e3-tfb) gt 0.25*tin)+(abs(e5-e4-tfb) gt 0.25*tin)+(e1 lt 0)+(e5 lt 0)

      * DEVICE LEVELS
      let vce = 0
      let k = 0
      foreach node $npnnodes
        let k = k+1
      end
      let count = k
      let k = 1
      while k le count
        let k1 = k+1
        let w = vecmax(v($npnnodes[$&k])-v($npnnodes[$&k1]))
        let vce = vce+(w-vce)*(w gt vce)
        let k = k+2
      end
      let previous = $vce_all
      if vce > previous
        set vce_all = "$&vce"
      end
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

      if $phase = 0

        * DUTY
        let high = 0
        let r1 = -1
        meas tran r1 when v(clk)=$&vth rise=1 td=$&e1
        let rk = r1
        foreach k 1 2 3 4 5 6 7 8
          let fk = -1
          meas tran fk when v(clk)=$&vth fall=1 td=$&rk
          let high = high+fk-rk
          let rk = -1
          meas tran rk when v(clk)=$&vth rise=1 td=$&fk
        end
        let duty_pct = 100*high/(rk-r1)
        let duty_valid = (r1 gt 0)*(rk gt r1)
        echo "duty_pct = $&duty_pct"
        echo "duty_valid = $&duty_valid"

        * FEEDBACK EDGE
        * The spread of the rising edges from an ideal N-period grid, and the level of fb
        * inside its low and high halves, away from the edges.
        let d2 = abs(e2-e1-tfb)
        let d3 = abs(e3-e1-2*tfb)
        let d4 = abs(e4-e1-3*tfb)
        let d5 = abs(e5-e1-4*tfb)
        let worst = d2+(d3-d2)*(d3 gt d2)
        let worst = worst+(d4-worst)*(d4 gt worst)
        let worst = worst+(d5-worst)*(d5 gt worst)
        let fb_spread_ps = 1e12*worst
        echo "fb_spread_ps = $&fb_spread_ps"
        let lowfrom = e1+0.6*tfb
        let lowto = e2-0.1*tfb
        let highfrom = e1+0.1*tfb
        let highto = e1+0.4*tfb
        meas tran fblow max v(fb) from=$&lowfrom to=$&lowto
        meas tran fbhigh min v(fb) from=$&highfrom to=$&highto
        let fb_low_max_mv = 1000*fblow
        let fb_high_droop_mv = 1000*(vth*2-fbhigh)
        echo "fb_low_max_mv = $&fb_low_max_mv"
        echo "fb_high_droop_mv = $&fb_high_droop_mv"

        * CURRENTS
        meas tran ivccd avg i(vccd) from=$&e1 to=$&e5
        meas tran ivccc avg i(vccc) from=$&e1 to=$&e5
        meas tran ivddc avg i(vddc) from=$&e1 to=$&e5
        meas tran ivddt avg i(vddt) from=$&e1 to=$&e5
        let i_div4_vcc_ma = -1000*ivccd
        let i_c2c_vcc_ma = -1000*ivccc
        let i_c2c_vdd_ma = -1000*ivddc
        let i_tspc_vdd_ma = -1000*ivddt
        let i_vcc_ma = i_div4_vcc_ma+i_c2c_vcc_ma
        let i_vdd_ma = i_c2c_vdd_ma+i_tspc_vdd_ma
        echo "i_div4_vcc_ma = $&i_div4_vcc_ma"
        echo "i_c2c_vcc_ma = $&i_c2c_vcc_ma"
        echo "i_c2c_vdd_ma = $&i_c2c_vdd_ma"
        echo "i_tspc_vdd_ma = $&i_tspc_vdd_ma"
        echo "i_vcc_ma = $&i_vcc_ma"
        echo "i_vdd_ma = $&i_vdd_ma"
        set phase = 1
      else
        let fg = $f/1e9
        if slip = 0
          if $phase = 1
            set fmin = "$&fg"
            set phase = 2
          else
            set fmax = "$&fg"
            set phase = 3
          end
        end
      end
      destroy all
    end
  end
  echo "f{$ratio}_min_ghz = $fmin"
  echo "f{$ratio}_max_ghz = $fmax"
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
