ring and V-to-I power-up with the band code at reset

* SUPPLIES
* vcc comes up in 100 ns with every tail off and every band switch open, then vdd, then the bias.
vcc vcc 0 pwl(0 0 100n {vcc})
vdd vdd 0 pwl(0 0 100n 0 150n {vdd})

* BIAS STAND-INS
ibn vcc vbn pwl(0 0 200n 0 250n 0.5m)
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=3u l=0.89u
vmid vmid 0 pwl(0 0 200n 0 250n 0.575)
ibvi ibvi 0 pwl(0 0 200n 0 250n 100u)
vctrl vctrl 0 pwl(0 0 200n 0 250n 0.575)

* CONTROLS
* Band code 0 at reset leaves every switch open, the case in which the plates float.
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vctr0 ctr0 0 0
vctr1 ctr1 0 0
vctr2 ctr2 0 0
vctr3 ctr3 0 0
vctr4 ctr4 0 0
vctr5 ctr5 0 pwl(0 0 100n 0 150n {vdd})

* BLOCKS
xvi vcc vdd 0 vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn vp_vi
xring vcc vdd 0 vbn sp sn band0 band1 band2 band3 band4 c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n vp_ring

* LOADS
xobuf vcc vdd 0 vbn c0p c0n c2p c2n 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 ip in qp qn vp_obuf
cip ip 0 100f
cin in 0 100f
cqp qp 0 100f
cqn qn 0 100f
xdiv1 vcc 0 vbn e1p e1n d1p d1n vp_div4
cd1p d1p 0 20f
cd1n d1n 0 20f
xdiv3 vcc 0 vbn e3p e3n d3p d3n vp_div4
cd3p d3p 0 20f
cd3n d3n 0 20f

* WIRES
cwc0p c0p 0 15f
cwe0p e0p 0 10f
cwc0n c0n 0 15f
cwe0n e0n 0 10f
cwc1p c1p 0 15f
cwe1p e1p 0 10f
cwc1n c1n 0 15f
cwe1n e1n 0 10f
cwc2p c2p 0 15f
cwe2p e2p 0 10f
cwc2n c2n 0 15f
cwe2n e2n 0 10f
cwc3p c3p 0 15f
cwe3p e3p 0 10f
cwc3n c3n 0 15f
cwe3n e3n 0 10f
cwsp sp 0 10f
cwsn sn 0 10f

.options method=trap klu
.control
set num_threads=1
tran 20p 400n 0 50p
let lv_max = 0
let lv_max = max(lv_max, vecmax(abs(v(band1))))
let lv_max = max(lv_max, vecmax(abs((v(band1)-v(xring.m0n1)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0n1))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0p1))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p1)-v(band1)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p1)-v(xring.m0n1)))))
let lv_max = max(lv_max, vecmax(abs(v(band2))))
let lv_max = max(lv_max, vecmax(abs((v(band2)-v(xring.m0n2)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0n2))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0p2))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p2)-v(band2)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p2)-v(xring.m0n2)))))
let lv_max = max(lv_max, vecmax(abs(v(band3))))
let lv_max = max(lv_max, vecmax(abs((v(band3)-v(xring.m0n3)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0n3))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0p3))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p3)-v(band3)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p3)-v(xring.m0n3)))))
let lv_max = max(lv_max, vecmax(abs(v(band4))))
let lv_max = max(lv_max, vecmax(abs((v(band4)-v(xring.m0n4)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0n4))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m0p4))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p4)-v(band4)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m0p4)-v(xring.m0n4)))))
let lv_max = max(lv_max, vecmax(abs(v(band0))))
let lv_max = max(lv_max, vecmax(abs((v(band0)-v(xring.m1n0)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1n0))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1p0))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p0)-v(band0)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p0)-v(xring.m1n0)))))
let lv_max = max(lv_max, vecmax(abs(v(band1))))
let lv_max = max(lv_max, vecmax(abs((v(band1)-v(xring.m1n1)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1n1))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1p1))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p1)-v(band1)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p1)-v(xring.m1n1)))))
let lv_max = max(lv_max, vecmax(abs(v(band2))))
let lv_max = max(lv_max, vecmax(abs((v(band2)-v(xring.m1n2)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1n2))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1p2))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p2)-v(band2)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p2)-v(xring.m1n2)))))
let lv_max = max(lv_max, vecmax(abs(v(band3))))
let lv_max = max(lv_max, vecmax(abs((v(band3)-v(xring.m1n3)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1n3))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1p3))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p3)-v(band3)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p3)-v(xring.m1n3)))))
let lv_max = max(lv_max, vecmax(abs(v(band4))))
let lv_max = max(lv_max, vecmax(abs((v(band4)-v(xring.m1n4)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1n4))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m1p4))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p4)-v(band4)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m1p4)-v(xring.m1n4)))))
let lv_max = max(lv_max, vecmax(abs(v(band0))))
let lv_max = max(lv_max, vecmax(abs((v(band0)-v(xring.m2n0)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2n0))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2p0))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p0)-v(band0)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p0)-v(xring.m2n0)))))
let lv_max = max(lv_max, vecmax(abs(v(band1))))
let lv_max = max(lv_max, vecmax(abs((v(band1)-v(xring.m2n1)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2n1))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2p1))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p1)-v(band1)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p1)-v(xring.m2n1)))))
let lv_max = max(lv_max, vecmax(abs(v(band2))))
let lv_max = max(lv_max, vecmax(abs((v(band2)-v(xring.m2n2)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2n2))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2p2))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p2)-v(band2)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p2)-v(xring.m2n2)))))
let lv_max = max(lv_max, vecmax(abs(v(band3))))
let lv_max = max(lv_max, vecmax(abs((v(band3)-v(xring.m2n3)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2n3))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2p3))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p3)-v(band3)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p3)-v(xring.m2n3)))))
let lv_max = max(lv_max, vecmax(abs(v(band4))))
let lv_max = max(lv_max, vecmax(abs((v(band4)-v(xring.m2n4)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2n4))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m2p4))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p4)-v(band4)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m2p4)-v(xring.m2n4)))))
let lv_max = max(lv_max, vecmax(abs(v(band0))))
let lv_max = max(lv_max, vecmax(abs((v(band0)-v(xring.m3n0)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3n0))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3p0))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p0)-v(band0)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p0)-v(xring.m3n0)))))
let lv_max = max(lv_max, vecmax(abs(v(band1))))
let lv_max = max(lv_max, vecmax(abs((v(band1)-v(xring.m3n1)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3n1))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3p1))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p1)-v(band1)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p1)-v(xring.m3n1)))))
let lv_max = max(lv_max, vecmax(abs(v(band2))))
let lv_max = max(lv_max, vecmax(abs((v(band2)-v(xring.m3n2)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3n2))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3p2))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p2)-v(band2)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p2)-v(xring.m3n2)))))
let lv_max = max(lv_max, vecmax(abs(v(band3))))
let lv_max = max(lv_max, vecmax(abs((v(band3)-v(xring.m3n3)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3n3))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3p3))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p3)-v(band3)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p3)-v(xring.m3n3)))))
let lv_max = max(lv_max, vecmax(abs(v(band4))))
let lv_max = max(lv_max, vecmax(abs((v(band4)-v(xring.m3n4)))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3n4))))
let lv_max = max(lv_max, vecmax(abs(v(xring.m3p4))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p4)-v(band4)))))
let lv_max = max(lv_max, vecmax(abs((v(xring.m3p4)-v(xring.m3n4)))))
let lv_max = max(lv_max, vecmax(abs((v(ctr0)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb0)-v(ctr0)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb0)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs(v(ctr0))))
let lv_max = max(lv_max, vecmax(abs(v(xvi.cb0))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb0)-v(ctr0)))))
let lv_max = max(lv_max, vecmax(abs((v(ctr1)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb1)-v(ctr1)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb1)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs(v(ctr1))))
let lv_max = max(lv_max, vecmax(abs(v(xvi.cb1))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb1)-v(ctr1)))))
let lv_max = max(lv_max, vecmax(abs((v(ctr2)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb2)-v(ctr2)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb2)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs(v(ctr2))))
let lv_max = max(lv_max, vecmax(abs(v(xvi.cb2))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb2)-v(ctr2)))))
let lv_max = max(lv_max, vecmax(abs((v(ctr3)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb3)-v(ctr3)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb3)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs(v(ctr3))))
let lv_max = max(lv_max, vecmax(abs(v(xvi.cb3))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb3)-v(ctr3)))))
let lv_max = max(lv_max, vecmax(abs((v(ctr4)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb4)-v(ctr4)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb4)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs(v(ctr4))))
let lv_max = max(lv_max, vecmax(abs(v(xvi.cb4))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb4)-v(ctr4)))))
let lv_max = max(lv_max, vecmax(abs((v(ctr5)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb5)-v(ctr5)))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb5)-v(vdd)))))
let lv_max = max(lv_max, vecmax(abs(v(ctr5))))
let lv_max = max(lv_max, vecmax(abs(v(xvi.cb5))))
let lv_max = max(lv_max, vecmax(abs((v(xvi.cb5)-v(ctr5)))))
echo lv_max = $&lv_max

* Vce in steady state, after the bias is up
let vce_max = 0
let d = (v(c0n)-v(xring.a0))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c0p)-v(xring.a0))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c0n)-v(xring.l0))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c0p)-v(xring.l0))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.l0)-v(xring.u0n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e0p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e0n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f0n)-v(xring.d0n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c1n)-v(xring.a1))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c1p)-v(xring.a1))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c1n)-v(xring.l1))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c1p)-v(xring.l1))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.a1)-v(xring.u1p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.l1)-v(xring.u1n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.t1)-v(xring.s1))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e1p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f1p)-v(xring.d1p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e1n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f1n)-v(xring.d1n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c2n)-v(xring.a2))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c2p)-v(xring.a2))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c2n)-v(xring.l2))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c2p)-v(xring.l2))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.a2)-v(xring.u2p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.l2)-v(xring.u2n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.t2)-v(xring.s2))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e2p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f2p)-v(xring.d2p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e2n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f2n)-v(xring.d2n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c3n)-v(xring.a3))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c3p)-v(xring.a3))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c3n)-v(xring.l3))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(c3p)-v(xring.l3))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.a3)-v(xring.u3p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.l3)-v(xring.u3n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.t3)-v(xring.s3))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e3p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f3p)-v(xring.d3p))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(vcc)-v(e3n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xring.f3n)-v(xring.d3n))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xvi.da)-v(xvi.ea))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(xvi.db)-v(xvi.eb))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(sp)-v(xvi.fa))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(sn)-v(xvi.fb))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(sp)-v(xvi.ec))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = (v(sn)-v(xvi.ec))
meas tran x max d from=350n
let vce_max = max(vce_max, x)
echo vce_max = $&vce_max
.endc
.end
