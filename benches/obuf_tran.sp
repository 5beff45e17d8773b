output buffer at 3.2 GHz with trim codes and quadrature enable
.param tper=312.5p tedge=30p t0=20p ci=32 cq=32 qon=1

* SUPPLIES AND BIAS
vcco vcco 0 {vcc}
vddo vddo 0 {vdd}
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* Tail bias stand-in: a fixed voltage over rppd, so that the unit current follows 1/R as from the bias block.
vbg vbg 0 3.4
xrbg vbg vbn 0 rppd w=0.5u l=9.45u
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=2u l=0.5u
ibdt ibdt 0 5u
cvbn vbn 0 10f

* RING STAGE STAND-IN
* I and Q take the same waveform, so any I-to-Q delay is the buffer's own.
* Both sides start at the common mode, so every device begins near its mean temperature.
vsp sp 0 pwl(0 {vcc-0.125} {t0} {vcc-0.25} {t0+tedge} {vcc} {t0+tper/2} {vcc} {t0+tper/2+tedge} {vcc-0.25} {t0+tper} {vcc-0.25}) r={t0}
vsn sn 0 pwl(0 {vcc-0.125} {t0} {vcc} {t0+tedge} {vcc-0.25} {t0+tper/2} {vcc-0.25} {t0+tper/2+tedge} {vcc} {t0+tper} {vcc}) r={t0}
rip sp cip 125
rin sn cin 125
rqp sp cqp 125
rqn sn cqn 125
ccip cip 0 10f
ccin cin 0 10f
ccqp cqp 0 10f
ccqn cqn 0 10f

* REFERENCE AND CONTROLS
vrs rs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref rs ref 50
cref ref 0 10f
vi0 ti0 0 {vdd*(ci-2*floor(ci/2))}
vi1 ti1 0 {vdd*(floor(ci/2)-2*floor(ci/4))}
vi2 ti2 0 {vdd*(floor(ci/4)-2*floor(ci/8))}
vi3 ti3 0 {vdd*(floor(ci/8)-2*floor(ci/16))}
vi4 ti4 0 {vdd*(floor(ci/16)-2*floor(ci/32))}
vi5 ti5 0 {vdd*floor(ci/32)}
vq0 tq0 0 {vdd*(cq-2*floor(cq/2))}
vq1 tq1 0 {vdd*(floor(cq/2)-2*floor(cq/4))}
vq2 tq2 0 {vdd*(floor(cq/4)-2*floor(cq/8))}
vq3 tq3 0 {vdd*(floor(cq/8)-2*floor(cq/16))}
vq4 tq4 0 {vdd*(floor(cq/16)-2*floor(cq/32))}
vq5 tq5 0 {vdd*floor(cq/32)}
vqen qen 0 {vdd*qon}
vbyp byp 0 0

* BUFFER AND LOADS
xdut vcco vddo 0 vbn cip cin cqp cqn ref ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 qen byp ip in qp qn vp_obuf
xdet vcc vdd 0 vbn ibdt ip in qp qn dutyi dutyq vp_duty
cip ip 0 110f ; 100 fF load and 10 fF of wire
cin in 0 110f
cqp qp 0 110f
cqn qn 0 110f
cdi dutyi 0 10f
cdq dutyq 0 10f

.control
set num_threads=1

* Every vector that outlives one run is made here, before the first analysis, so that it stays in the constant plot.
let tper = 312.5e-12
let vce_max = 0
let lv_max = 0
let vh = 0
let code = 0
let qon = 0
let offs = vector(64)
let offq = vector(64)
let steps = vector(63)
let stepq = vector(63)
let lsbq = 0
let lsb = 0
let lsb_mv = 0
let dnl_max_lsb = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let duty_i = 0
let duty_q = 0
let lo = 0
let hi = 0
let x = 0
let y = 0
let duty_i_c0_pct = 0
let duty_q_c0_pct = 0
let duty_i_c32_pct = 0
let duty_q_c32_pct = 0
let duty_i_c63_pct = 0
let duty_q_c63_pct = 0
let duty_i_qoff_pct = 0
let q_off_mv = 0
let swing_mv = 0
let swing_q_mv = 0
let edge_rise_ps = 0
let edge_fall_ps = 0
let skew_rise_deg = 0
let skew_fall_deg = 0
let icc_ma = 0
let idd_ma = 0

* TRIM DAC LINEARITY AT THE SELECTOR OUTPUT
op
let vh = v(vdd)
let code = 0
while code < 64
  let b0 = vh*(code-2*floor(code/2))
  let b1 = vh*(floor(code/2)-2*floor(code/4))
  let b2 = vh*(floor(code/4)-2*floor(code/8))
  let b3 = vh*(floor(code/8)-2*floor(code/16))
  let b4 = vh*(floor(code/16)-2*floor(code/32))
  let b5 = vh*floor(code/32)
  alter vi0 dc = $&b0
  alter vq0 dc = $&b0
  alter vi1 dc = $&b1
  alter vq1 dc = $&b1
  alter vi2 dc = $&b2
  alter vq2 dc = $&b2
  alter vi3 dc = $&b3
  alter vq3 dc = $&b3
  alter vi4 dc = $&b4
  alter vq4 dc = $&b4
  alter vi5 dc = $&b5
  alter vq5 dc = $&b5
  op
  let offs[code] = v(xdut.mip)-v(xdut.min)
  let offq[code] = v(xdut.mqp)-v(xdut.mqn)
  let code = code + 1
end
let lsb = (offs[63]-offs[0])/63
let steps = offs[1,63]-offs[0,62]
let lsbq = (offq[63]-offq[0])/63
let stepq = offq[1,63]-offq[0,62]
let dnl_max_lsb = vecmax(abs(steps/lsb-1))
let x = vecmax(abs(stepq/lsbq-1))
let dnl_max_lsb = (dnl_max_lsb+x+abs(dnl_max_lsb-x))/2
let lsb_mv = 1000*lsb

* Runs 0, 32 and 63 set both trim codes. Run 99 repeats code 32 with Q disabled.
foreach run 0 32 63 99
  let code = $run
  let qon = 1
  if code = 99
    let code = 32
    let qon = 0
  end
  alterparam ci = $&code
  alterparam cq = $&code
  alterparam qon = $&qon
  reset
  tran 1p 3n 0 1p

  * DUTY OF I AND Q
  let vi = v(ip)-v(in)
  let vq = v(qp)-v(qn)
  meas tran ri when vi=0 rise=1 td=1.6n
  meas tran fi when vi=0 fall=1 td=$&ri
  meas tran ri2 when vi=0 rise=1 td=$&fi
  let duty_i = 100*(fi-ri)/(ri2-ri)
  meas tran swing_q pp v(qp) from=1.5n to=3n
  if qon = 1
    meas tran rq when vq=0 rise=1 td=1.6n
    meas tran fq when vq=0 fall=1 td=$&rq
    meas tran rq2 when vq=0 rise=1 td=$&fq
    let duty_q = 100*(fq-rq)/(rq2-rq)
  end
  if $run = 0
    let duty_i_c0_pct = duty_i
    let duty_q_c0_pct = duty_q
  end
  if $run = 63
    let duty_i_c63_pct = duty_i
    let duty_q_c63_pct = duty_q
  end
  if $run = 99
    let duty_i_qoff_pct = duty_i
    let q_off_mv = 1000*swing_q
  end

  * SWING, EDGES, SKEW AND SUPPLY CURRENT
  if $run = 32
    let duty_i_c32_pct = duty_i
    let duty_q_c32_pct = duty_q
    meas tran swing_i pp v(ip) from=1.5n to=3n
    meas tran span_i pp vi from=1.5n to=3n
    let swing_mv = 1000*swing_i
    let swing_q_mv = 1000*swing_q
    let lo = -0.3*span_i
    let hi = 0.3*span_i
    meas tran t20 when vi=lo rise=1 td=1.6n
    meas tran t80 when vi=hi rise=1 td=$&t20
    meas tran u80 when vi=hi fall=1 td=$&t80
    meas tran u20 when vi=lo fall=1 td=$&u80
    let edge_rise_ps = 1e12*(t80-t20)
    let edge_fall_ps = 1e12*(u20-u80)
    let skew_rise_deg = 360*(rq-ri)/tper
    let skew_fall_deg = 360*(fq-fi)/tper
    meas tran icc avg i(vcco) from=1.5n to=3n
    meas tran idd avg i(vddo) from=1.5n to=3n
    let icc_ma = -1000*icc
    let idd_ma = -1000*idd
  end

  * DEVICE LIMITS
  foreach x v(xdut.rn)-v(xdut.dp) v(xdut.rp)-v(xdut.dn) v(xdut.dp)-v(xdut.er) v(xdut.dn)-v(xdut.er) v(xdut.er)-v(xdut.etr) v(xdut.pdr)-v(xdut.edr)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x v(xdut.min)-v(xdut.eai) v(xdut.mip)-v(xdut.eai) v(xdut.min)-v(xdut.ebi) v(xdut.mip)-v(xdut.ebi) v(xdut.eai)-v(xdut.esi) v(xdut.ebi)-v(xdut.esi)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x v(xdut.esi)-v(xdut.eti) v(in)-v(xdut.eoi) v(ip)-v(xdut.eoi) v(xdut.eoi)-v(xdut.sei) v(xdut.sei)-v(xdut.etoi) v(xdut.mqn)-v(xdut.eaq)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x v(xdut.mqp)-v(xdut.eaq) v(xdut.mqn)-v(xdut.ebq) v(xdut.mqp)-v(xdut.ebq) v(xdut.eaq)-v(xdut.esq) v(xdut.ebq)-v(xdut.esq) v(xdut.esq)-v(xdut.etq)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x v(qn)-v(xdut.eoq) v(qp)-v(xdut.eoq) v(xdut.eoq)-v(xdut.seq) v(xdut.seq)-v(xdut.etoq)
    let y = vecmax($x)
    let vce_max = (vce_max+y+abs(vce_max-y))/2
  end
  foreach x abs(v(byp)-v(xdut.bypn)) abs(v(xdut.bypn)-0) abs(v(byp)-0) abs(v(vddo)-v(xdut.bypn)) abs(v(byp)-v(vddo)) abs(v(xdut.bypd)-v(xdut.bypn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.bypd)-0) abs(v(vddo)-v(xdut.bypd)) abs(v(vddo)-v(xdut.refd)) abs(v(ref)-v(xdut.refd)) abs(v(xdut.refd)-0) abs(v(ref)-v(vddo))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddo)-0) abs(v(ref)-0) abs(v(ref)-v(xdut.refn)) abs(v(xdut.refn)-0) abs(v(vddo)-v(xdut.refn)) abs(v(xdut.p1)-v(xdut.refd))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.p1)-v(xdut.p1s)) abs(v(xdut.p1)-0) abs(v(xdut.p1s)-v(xdut.refd)) abs(v(xdut.p1s)-0) abs(v(xdut.bypd)-v(xdut.p1s)) abs(v(vddo)-v(xdut.p1))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.bypd)-v(xdut.p1)) abs(v(xdut.p2)-v(xdut.refn)) abs(v(xdut.p2)-v(xdut.p2s)) abs(v(xdut.p2)-0) abs(v(xdut.p2s)-v(xdut.refn)) abs(v(xdut.p2s)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.bypd)-v(xdut.p2s)) abs(v(vddo)-v(xdut.p2)) abs(v(xdut.bypd)-v(xdut.p2)) abs(v(xdut.p1)-v(xdut.q1)) abs(v(xdut.q1)-0) abs(v(vddo)-v(xdut.q1))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.p2)-v(xdut.q2)) abs(v(xdut.q2)-0) abs(v(vddo)-v(xdut.q2)) abs(v(xdut.q1)-v(xdut.r1)) abs(v(xdut.r1)-0) abs(v(vddo)-v(xdut.r1))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.q2)-v(xdut.r2)) abs(v(xdut.r2)-0) abs(v(vddo)-v(xdut.r2)) abs(v(vbn)-v(xdut.bypd)) abs(v(vbn)-v(xdut.tbr)) abs(v(vbn)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.bypd)-v(xdut.tbr)) abs(v(xdut.tbr)-0) abs(v(vbn)-v(xdut.bypn)) abs(v(xdut.bypn)-v(xdut.tbr)) abs(v(vddo)-v(xdut.pdr)) abs(v(xdut.pdr)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddo)-v(xdut.vtn)) abs(v(xdut.vtn)-0) abs(v(ti0)-v(xdut.trimbi0)) abs(v(xdut.trimbi0)-0) abs(v(ti0)-0) abs(v(vddo)-v(xdut.trimbi0))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti0)-v(vddo)) abs(v(xdut.trimbi0)-v(xdut.vtn)) abs(v(xdut.gpi0)-v(xdut.vtn)) abs(v(xdut.gpi0)-v(xdut.trimbi0)) abs(v(xdut.gpi0)-0) abs(v(ti0)-v(xdut.gpi0))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti0)-v(xdut.vtn)) abs(v(xdut.gni0)-v(xdut.vtn)) abs(v(ti0)-v(xdut.gni0)) abs(v(xdut.gni0)-0) abs(v(xdut.gni0)-v(xdut.trimbi0)) abs(v(xdut.gpi0)-v(xdut.spi))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.spi)-0) abs(v(xdut.gni0)-v(xdut.sni)) abs(v(xdut.sni)-0) abs(v(ti1)-v(xdut.trimbi1)) abs(v(xdut.trimbi1)-0) abs(v(ti1)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddo)-v(xdut.trimbi1)) abs(v(ti1)-v(vddo)) abs(v(xdut.trimbi1)-v(xdut.vtn)) abs(v(xdut.gpi1)-v(xdut.vtn)) abs(v(xdut.gpi1)-v(xdut.trimbi1)) abs(v(xdut.gpi1)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti1)-v(xdut.gpi1)) abs(v(ti1)-v(xdut.vtn)) abs(v(xdut.gni1)-v(xdut.vtn)) abs(v(ti1)-v(xdut.gni1)) abs(v(xdut.gni1)-0) abs(v(xdut.gni1)-v(xdut.trimbi1))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpi1)-v(xdut.spi)) abs(v(xdut.gni1)-v(xdut.sni)) abs(v(ti2)-v(xdut.trimbi2)) abs(v(xdut.trimbi2)-0) abs(v(ti2)-0) abs(v(vddo)-v(xdut.trimbi2))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti2)-v(vddo)) abs(v(xdut.trimbi2)-v(xdut.vtn)) abs(v(xdut.gpi2)-v(xdut.vtn)) abs(v(xdut.gpi2)-v(xdut.trimbi2)) abs(v(xdut.gpi2)-0) abs(v(ti2)-v(xdut.gpi2))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti2)-v(xdut.vtn)) abs(v(xdut.gni2)-v(xdut.vtn)) abs(v(ti2)-v(xdut.gni2)) abs(v(xdut.gni2)-0) abs(v(xdut.gni2)-v(xdut.trimbi2)) abs(v(xdut.gpi2)-v(xdut.spi))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gni2)-v(xdut.sni)) abs(v(ti3)-v(xdut.trimbi3)) abs(v(xdut.trimbi3)-0) abs(v(ti3)-0) abs(v(vddo)-v(xdut.trimbi3)) abs(v(ti3)-v(vddo))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.trimbi3)-v(xdut.vtn)) abs(v(xdut.gpi3)-v(xdut.vtn)) abs(v(xdut.gpi3)-v(xdut.trimbi3)) abs(v(xdut.gpi3)-0) abs(v(ti3)-v(xdut.gpi3)) abs(v(ti3)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gni3)-v(xdut.vtn)) abs(v(ti3)-v(xdut.gni3)) abs(v(xdut.gni3)-0) abs(v(xdut.gni3)-v(xdut.trimbi3)) abs(v(xdut.gpi3)-v(xdut.spi)) abs(v(xdut.gni3)-v(xdut.sni))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti4)-v(xdut.trimbi4)) abs(v(xdut.trimbi4)-0) abs(v(ti4)-0) abs(v(vddo)-v(xdut.trimbi4)) abs(v(ti4)-v(vddo)) abs(v(xdut.trimbi4)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpi4)-v(xdut.vtn)) abs(v(xdut.gpi4)-v(xdut.trimbi4)) abs(v(xdut.gpi4)-0) abs(v(ti4)-v(xdut.gpi4)) abs(v(ti4)-v(xdut.vtn)) abs(v(xdut.gni4)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(ti4)-v(xdut.gni4)) abs(v(xdut.gni4)-0) abs(v(xdut.gni4)-v(xdut.trimbi4)) abs(v(xdut.gpi4)-v(xdut.spi)) abs(v(xdut.gni4)-v(xdut.sni)) abs(v(ti5)-v(xdut.trimbi5))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.trimbi5)-0) abs(v(ti5)-0) abs(v(vddo)-v(xdut.trimbi5)) abs(v(ti5)-v(vddo)) abs(v(xdut.trimbi5)-v(xdut.vtn)) abs(v(xdut.gpi5)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpi5)-v(xdut.trimbi5)) abs(v(xdut.gpi5)-0) abs(v(ti5)-v(xdut.gpi5)) abs(v(ti5)-v(xdut.vtn)) abs(v(xdut.gni5)-v(xdut.vtn)) abs(v(ti5)-v(xdut.gni5))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gni5)-0) abs(v(xdut.gni5)-v(xdut.trimbi5)) abs(v(xdut.gpi5)-v(xdut.spi)) abs(v(xdut.gni5)-v(xdut.sni)) abs(v(xdut.spi)-v(xdut.vtn)) abs(v(xdut.sni)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddo)-v(xdut.enni)) abs(v(xdut.enni)-0) abs(v(xdut.endi)-v(xdut.enni)) abs(v(xdut.endi)-0) abs(v(vddo)-v(xdut.endi)) abs(v(vbn)-v(xdut.endi))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vbn)-v(xdut.tbi)) abs(v(xdut.endi)-v(xdut.tbi)) abs(v(xdut.tbi)-0) abs(v(vbn)-v(xdut.enni)) abs(v(xdut.enni)-v(xdut.tbi)) abs(v(tq0)-v(xdut.trimbq0))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.trimbq0)-0) abs(v(tq0)-0) abs(v(vddo)-v(xdut.trimbq0)) abs(v(tq0)-v(vddo)) abs(v(xdut.trimbq0)-v(xdut.vtn)) abs(v(xdut.gpq0)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpq0)-v(xdut.trimbq0)) abs(v(xdut.gpq0)-0) abs(v(tq0)-v(xdut.gpq0)) abs(v(tq0)-v(xdut.vtn)) abs(v(xdut.gnq0)-v(xdut.vtn)) abs(v(tq0)-v(xdut.gnq0))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gnq0)-0) abs(v(xdut.gnq0)-v(xdut.trimbq0)) abs(v(xdut.gpq0)-v(xdut.spq)) abs(v(xdut.spq)-0) abs(v(xdut.gnq0)-v(xdut.snq)) abs(v(xdut.snq)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(tq1)-v(xdut.trimbq1)) abs(v(xdut.trimbq1)-0) abs(v(tq1)-0) abs(v(vddo)-v(xdut.trimbq1)) abs(v(tq1)-v(vddo)) abs(v(xdut.trimbq1)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpq1)-v(xdut.vtn)) abs(v(xdut.gpq1)-v(xdut.trimbq1)) abs(v(xdut.gpq1)-0) abs(v(tq1)-v(xdut.gpq1)) abs(v(tq1)-v(xdut.vtn)) abs(v(xdut.gnq1)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(tq1)-v(xdut.gnq1)) abs(v(xdut.gnq1)-0) abs(v(xdut.gnq1)-v(xdut.trimbq1)) abs(v(xdut.gpq1)-v(xdut.spq)) abs(v(xdut.gnq1)-v(xdut.snq)) abs(v(tq2)-v(xdut.trimbq2))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.trimbq2)-0) abs(v(tq2)-0) abs(v(vddo)-v(xdut.trimbq2)) abs(v(tq2)-v(vddo)) abs(v(xdut.trimbq2)-v(xdut.vtn)) abs(v(xdut.gpq2)-v(xdut.vtn))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpq2)-v(xdut.trimbq2)) abs(v(xdut.gpq2)-0) abs(v(tq2)-v(xdut.gpq2)) abs(v(tq2)-v(xdut.vtn)) abs(v(xdut.gnq2)-v(xdut.vtn)) abs(v(tq2)-v(xdut.gnq2))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gnq2)-0) abs(v(xdut.gnq2)-v(xdut.trimbq2)) abs(v(xdut.gpq2)-v(xdut.spq)) abs(v(xdut.gnq2)-v(xdut.snq)) abs(v(tq3)-v(xdut.trimbq3)) abs(v(xdut.trimbq3)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(tq3)-0) abs(v(vddo)-v(xdut.trimbq3)) abs(v(tq3)-v(vddo)) abs(v(xdut.trimbq3)-v(xdut.vtn)) abs(v(xdut.gpq3)-v(xdut.vtn)) abs(v(xdut.gpq3)-v(xdut.trimbq3))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpq3)-0) abs(v(tq3)-v(xdut.gpq3)) abs(v(tq3)-v(xdut.vtn)) abs(v(xdut.gnq3)-v(xdut.vtn)) abs(v(tq3)-v(xdut.gnq3)) abs(v(xdut.gnq3)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gnq3)-v(xdut.trimbq3)) abs(v(xdut.gpq3)-v(xdut.spq)) abs(v(xdut.gnq3)-v(xdut.snq)) abs(v(tq4)-v(xdut.trimbq4)) abs(v(xdut.trimbq4)-0) abs(v(tq4)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddo)-v(xdut.trimbq4)) abs(v(tq4)-v(vddo)) abs(v(xdut.trimbq4)-v(xdut.vtn)) abs(v(xdut.gpq4)-v(xdut.vtn)) abs(v(xdut.gpq4)-v(xdut.trimbq4)) abs(v(xdut.gpq4)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(tq4)-v(xdut.gpq4)) abs(v(tq4)-v(xdut.vtn)) abs(v(xdut.gnq4)-v(xdut.vtn)) abs(v(tq4)-v(xdut.gnq4)) abs(v(xdut.gnq4)-0) abs(v(xdut.gnq4)-v(xdut.trimbq4))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gpq4)-v(xdut.spq)) abs(v(xdut.gnq4)-v(xdut.snq)) abs(v(tq5)-v(xdut.trimbq5)) abs(v(xdut.trimbq5)-0) abs(v(tq5)-0) abs(v(vddo)-v(xdut.trimbq5))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(tq5)-v(vddo)) abs(v(xdut.trimbq5)-v(xdut.vtn)) abs(v(xdut.gpq5)-v(xdut.vtn)) abs(v(xdut.gpq5)-v(xdut.trimbq5)) abs(v(xdut.gpq5)-0) abs(v(tq5)-v(xdut.gpq5))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(tq5)-v(xdut.vtn)) abs(v(xdut.gnq5)-v(xdut.vtn)) abs(v(tq5)-v(xdut.gnq5)) abs(v(xdut.gnq5)-0) abs(v(xdut.gnq5)-v(xdut.trimbq5)) abs(v(xdut.gpq5)-v(xdut.spq))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(xdut.gnq5)-v(xdut.snq)) abs(v(xdut.spq)-v(xdut.vtn)) abs(v(xdut.snq)-v(xdut.vtn)) abs(v(qen)-v(xdut.ennq)) abs(v(xdut.ennq)-0) abs(v(qen)-0)
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vddo)-v(xdut.ennq)) abs(v(qen)-v(vddo)) abs(v(xdut.endq)-v(xdut.ennq)) abs(v(xdut.endq)-0) abs(v(vddo)-v(xdut.endq)) abs(v(vbn)-v(xdut.endq))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
  foreach x abs(v(vbn)-v(xdut.tbq)) abs(v(xdut.endq)-v(xdut.tbq)) abs(v(xdut.tbq)-0) abs(v(vbn)-v(xdut.ennq)) abs(v(xdut.ennq)-v(xdut.tbq))
    let y = vecmax($x)
    let lv_max = (lv_max+y+abs(lv_max-y))/2
  end
end

let step_i_pct = 0
let step_q_pct = 0
let step_i_pct = (duty_i_c63_pct-duty_i_c0_pct)/63
let step_q_pct = (duty_q_c63_pct-duty_q_c0_pct)/63
print duty_i_c0_pct
print duty_i_c32_pct
print duty_i_c63_pct
print step_i_pct
print duty_q_c0_pct
print duty_q_c32_pct
print duty_q_c63_pct
print step_q_pct
print swing_mv
print swing_q_mv
print edge_rise_ps
print edge_fall_ps
print skew_rise_deg
print skew_fall_deg
print icc_ma
print idd_ma
print duty_i_qoff_pct
print q_off_mv
print vce_max
print lv_max
print dnl_max_lsb
print lsb_mv
.endc
.end
