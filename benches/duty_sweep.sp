duty detector flip points at 3.2 GHz
.param tper=312.5p tedge=15p t0=20p di=0.5 dq=0.5

* SUPPLIES AND BIAS
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}
vcc vcc 0 {vcc}
* Tail bias stand-in: a fixed voltage over rppd, so that the unit current follows 1/R as from the bias block.
vbg vbg 0 3.4
xrbg vbg vbn 0 rppd w=0.5u l=9.45u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=2u l=0.5u
ibdt ibdt 0 5u

* OUTPUT BUFFER STAND-IN
* Each source starts at its own average, so the averaging capacitors begin settled.
vip sip 0 pwl(0 {vcc-0.25+0.25*di} {t0} {vcc-0.25} {t0+tedge} {vcc} {t0+di*tper} {vcc} {t0+di*tper+tedge} {vcc-0.25} {t0+tper} {vcc-0.25}) r={t0}
vin sin 0 pwl(0 {vcc-0.25*di} {t0} {vcc} {t0+tedge} {vcc-0.25} {t0+di*tper} {vcc-0.25} {t0+di*tper+tedge} {vcc} {t0+tper} {vcc}) r={t0}
vqp sqp 0 pwl(0 {vcc-0.25+0.25*dq} {t0} {vcc-0.25} {t0+tedge} {vcc} {t0+dq*tper} {vcc} {t0+dq*tper+tedge} {vcc-0.25} {t0+tper} {vcc-0.25}) r={t0}
vqn sqn 0 pwl(0 {vcc-0.25*dq} {t0} {vcc} {t0+tedge} {vcc-0.25} {t0+dq*tper} {vcc-0.25} {t0+dq*tper+tedge} {vcc} {t0+tper} {vcc}) r={t0}
rip sip ip 89
rin sin in 89
rqp sqp qp 89
rqn sqn qn 89
cip ip 0 110f ; 100 fF load and 10 fF of wire
cin in 0 110f
cqp qp 0 110f
cqn qn 0 110f

* DETECTOR AND LOADS
xdut vccd vddd 0 vbn ibdt ip in qp qn dutyi dutyq vp_duty
cdi dutyi 0 10f ; logic input and wire
cdq dutyq 0 10f

.control
set num_threads=1

* Every vector that outlives one run is made here, before the first analysis, so that it stays in the constant plot.
let vce_max = 0
let lv_max = 0
let x = 0
let y = 0
let lo_i = 0.48
let hi_i = 0.52
let lo_q = 0.48
let hi_q = 0.52
let mi = 0
let mq = 0
let icc_ua = 0
let idd_ua = 0
let ripple_mv = 0
let k = 0

* BISECTION ON THE INPUT DUTY
* Each run settles the comparators, then reads their outputs over the last 5 ns.
while k < 9
  let mi = (lo_i+hi_i)/2
  let mq = (lo_q+hi_q)/2
  alterparam di = $&mi
  alterparam dq = $&mq
  reset
  tran 5p 20n 0 5p
  meas tran oi avg v(dutyi) from=15n to=20n
  meas tran oq avg v(dutyq) from=15n to=20n
  let half = 0.5*v(vddd)[0]
  if oi > half
    let hi_i = mi
  else
    let lo_i = mi
  end
  if oq > half
    let hi_q = mq
  else
    let lo_q = mq
  end
  if k = 0
    meas tran icc avg i(vccd) from=15n to=20n
    meas tran idd avg i(vddd) from=15n to=20n
    meas tran ripple pp v(xdut.aip) from=15n to=20n
    let icc_ua = -1e6*icc
    let idd_ua = -1e6*idd
    let ripple_mv = 1000*ripple
  end

  * DEVICE LIMITS
  foreach x v(xdut.cin)-v(xdut.ei) v(xdut.cip)-v(xdut.ei) v(xdut.ei)-v(xdut.ti) v(vccd)-v(xdut.fip) v(xdut.fip)-v(xdut.eip) v(vccd)-v(xdut.fin)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x v(xdut.fin)-v(xdut.ein) v(xdut.cqn)-v(xdut.eq) v(xdut.cqp)-v(xdut.eq) v(xdut.eq)-v(xdut.tq) v(vccd)-v(xdut.fqp) v(xdut.fqp)-v(xdut.eqp)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x v(vccd)-v(xdut.fqn) v(xdut.fqn)-v(xdut.eqn)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x abs(v(ibdt)-v(vddd)) abs(v(ibdt)-v(xdut.nb)) abs(v(vddd)-v(xdut.nb)) abs(v(xdut.nb)-0) abs(v(xdut.nb)-v(xdut.ti)) abs(v(xdut.ti)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ibdt)-v(xdut.si)) abs(v(vddd)-v(xdut.si)) abs(v(xdut.gip)-v(xdut.oia)) abs(v(xdut.oia)-v(xdut.si)) abs(v(vddd)-v(xdut.oia)) abs(v(xdut.gip)-v(xdut.si))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddd)-v(xdut.gip)) abs(v(xdut.gin)-v(xdut.oi)) abs(v(xdut.oi)-v(xdut.si)) abs(v(vddd)-v(xdut.oi)) abs(v(xdut.gin)-v(xdut.si)) abs(v(vddd)-v(xdut.gin))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.oia)-0) abs(v(xdut.oi)-v(xdut.oia)) abs(v(xdut.oi)-0) abs(v(xdut.hi)-v(xdut.oi)) abs(v(xdut.hi)-0) abs(v(ibdt)-v(xdut.hi))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddd)-v(xdut.hi)) abs(v(dutyi)-v(xdut.hi)) abs(v(dutyi)-0) abs(v(dutyi)-v(vddd)) abs(v(xdut.nb)-v(xdut.tq)) abs(v(xdut.tq)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ibdt)-v(xdut.sq)) abs(v(vddd)-v(xdut.sq)) abs(v(xdut.gqp)-v(xdut.oqa)) abs(v(xdut.oqa)-v(xdut.sq)) abs(v(vddd)-v(xdut.oqa)) abs(v(xdut.gqp)-v(xdut.sq))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddd)-v(xdut.gqp)) abs(v(xdut.gqn)-v(xdut.oq)) abs(v(xdut.oq)-v(xdut.sq)) abs(v(vddd)-v(xdut.oq)) abs(v(xdut.gqn)-v(xdut.sq)) abs(v(vddd)-v(xdut.gqn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.oqa)-0) abs(v(xdut.oq)-v(xdut.oqa)) abs(v(xdut.oq)-0) abs(v(xdut.hq)-v(xdut.oq)) abs(v(xdut.hq)-0) abs(v(ibdt)-v(xdut.hq))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddd)-v(xdut.hq)) abs(v(dutyq)-v(xdut.hq)) abs(v(dutyq)-0) abs(v(dutyq)-v(vddd))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  let k = k + 1
end

let flip_i_pct = 100*(lo_i+hi_i)/2
let flip_q_pct = 100*(lo_q+hi_q)/2
let error_i_pct = flip_i_pct-50
let error_q_pct = flip_q_pct-50
print flip_i_pct
print flip_q_pct
print error_i_pct
print error_q_pct
print ripple_mv
print icc_ua
print idd_ua
print vce_max
print lv_max
.endc
.end
