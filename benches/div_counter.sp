feedback counter alone, every start state and the highest clock rate
.param fck=1.15e9 d0=0 d1=1 s1=0 s2=0 s3=0 s4=0

* SUPPLIES
vddt vddt 0 {vdd}
vddc vddc 0 {vdd}
vground ground 0 0

* CONVERTER OUTPUT STAND-IN
* The clock passes through 50 Ohm and the last two inverter sizes of vp_c2c, so that the
* counter sees the converter's edges.
vck ck0 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/fck-40p} {1/fck})
rck ck0 ck1 50
xmcan ck2 ck1 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcap ck2 ck1 vddc vddc sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcbn clk ck2 0 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmcbp clk ck2 vddc vddc sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u
cwclk clk 0 15f

* COUNTER
vdiv0 div0 0 {d0*vdd}
vdiv1 div1 0 {d1*vdd}
xtspc vddt 0 clk div0 div1 fb vp_tspc

* PFD INPUT STAND-IN
cwfb fb 0 10f
xmla l1 fb 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmlb l1 fb vddt vddt sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmlc l2 l1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmld l2 l1 vddt vddt sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* START STATE
* The operating point of every run holds both latches of flop k at sk and solves the rest of the
* counter around them. The clock starts low, so the masters follow the logic at once and the
* slaves keep the state until the first rising edge.
.ic v(xtspc.xflop1.m)={s1*vdd} v(xtspc.xflop1.mb)={vdd-s1*vdd} v(xtspc.xflop1.mf)={s1*vdd}
.ic v(xtspc.q1b)={vdd-s1*vdd} v(xtspc.q1)={s1*vdd} v(xtspc.xflop1.sf)={vdd-s1*vdd}
.ic v(xtspc.xflop2.m)={s2*vdd} v(xtspc.xflop2.mb)={vdd-s2*vdd} v(xtspc.xflop2.mf)={s2*vdd}
.ic v(xtspc.q2b)={vdd-s2*vdd} v(xtspc.q2)={s2*vdd} v(xtspc.xflop2.sf)={vdd-s2*vdd}
.ic v(xtspc.xflop3.m)={s3*vdd} v(xtspc.xflop3.mb)={vdd-s3*vdd} v(xtspc.xflop3.mf)={s3*vdd}
.ic v(xtspc.q3b)={vdd-s3*vdd} v(xtspc.q3)={s3*vdd} v(xtspc.xflop3.sf)={vdd-s3*vdd}
.ic v(xtspc.xflop4.m)={s4*vdd} v(xtspc.xflop4.mb)={vdd-s4*vdd} v(xtspc.xflop4.mf)={s4*vdd}
.ic v(xtspc.q4b)={vdd-s4*vdd} v(xtspc.q4)={s4*vdd} v(xtspc.xflop4.sf)={vdd-s4*vdd}

.control
set num_threads=1

* DEVICE TERMINALS
* The four terminals of every sg13_lv device of the counter.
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
set lv_all = 0
set entry_fail = 0

* START STATES
* Every one of the 16 states at every ratio, clocked at 1.15 GHz (4.6 GHz at the ring). After
* five clocks the next two periods of fb must each be N/4 clock periods.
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
  foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bits = $state
    let b1 = bits-2*floor(bits/2)
    let b2 = floor(bits/2)-2*floor(bits/4)
    let b3 = floor(bits/4)-2*floor(bits/8)
    let b4 = floor(bits/8)
    alterparam s1 = $&b1
    alterparam s2 = $&b2
    alterparam s3 = $&b3
    alterparam s4 = $&b4
    alterparam fck = 1.15e9
    reset
    let tck = 1/1.15e9
    let n = $ratio/4
    let tstart = 0.2e-9+5*tck
    let tstop = tstart+(3*n+0.5)*tck
    let tstep = tck/50
    tran $&tstep $&tstop 0 $&tstep
    let vth = vecmax(v(vddt))/2
    let e1 = -1
    meas tran e1 when v(fb)=$&vth rise=1 td=$&tstart
    let e2 = -1
    meas tran e2 when v(fb)=$&vth rise=2 td=$&tstart
    let e3 = -1
    meas tran e3 when v(fb)=$&vth rise=3 td=$&tstart
    let miss = (abs(e2-e1-n*tck) gt 0.25*tck)+(abs(e3-e2-n*tck) gt 0.25*tck)+(e1 lt 0)+(e3 lt 0)
    if miss > 0
      echo "start state $state at N = $ratio does not enter the cycle"
      let count = $entry_fail+1
      set entry_fail = "$&count"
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
    let previous = $lv_all
    if lv > previous
      set lv_all = "$&lv"
    end
    destroy all
  end
end
echo "entry_fail = $entry_fail"

* CLOCK RATE
* From state 0, each ratio walks up the clock list and stops at the first rate where
* fb's four periods after 5 ns are not each N/4 clock periods. The 800 MHz run at N = 32
* gives the supply current at 3.2 GHz.
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
alterparam s4 = 0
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
  set fmax = 0
  set walking = 1
  foreach f 0.8e9 1.0e9 1.1e9 1.2e9 1.3e9 1.4e9 1.5e9 1.6e9
    if $walking = 1
      alterparam fck = $f
      reset
      let tck = 1/$f
      let n = $ratio/4
      let tstop = 5e-9+(5*n+1)*tck
      let tstep = tck/50
      tran $&tstep $&tstop 0 $&tstep
      let vth = vecmax(v(vddt))/2
      let e1 = -1
      meas tran e1 when v(fb)=$&vth rise=1 td=5n
      let e5 = -1
      meas tran e5 when v(fb)=$&vth rise=5 td=5n
      let d2 = -1
      meas tran d2 when v(fb)=$&vth rise=2 td=5n
      let d3 = -1
      meas tran d3 when v(fb)=$&vth rise=3 td=5n
      let d4 = -1
      meas tran d4 when v(fb)=$&vth rise=4 td=5n
      let miss = (abs(d2-e1-n*tck) gt 0.25*tck)+(abs(d3-d2-n*tck) gt 0.25*tck)+(abs(d4-d3-n*tck) gt 0.25*tck)+(abs(e5-d4-n*tck) gt 0.25*tck)+(e1 lt 0)+(e5 lt 0)
      if miss = 0
        set fmax = "$f"
      else
        set walking = 0
      end
      if ($ratio = 32) & ($f = 0.8e9)
        meas tran ivdd avg i(vddt) from=$&e1 to=$&e5
        let i_tspc_vdd_ua = -1e6*ivdd
        echo "i_tspc_vdd_ua = $&i_tspc_vdd_ua"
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
      let previous = $lv_all
      if lv > previous
        set lv_all = "$&lv"
      end
      destroy all
    end
  end
  let fghz = $fmax/1e9
  echo "f{$ratio}_clock_max_ghz = $&fghz"
end

echo "lv_max = $lv_all"
.endc
.end
