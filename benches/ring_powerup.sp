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

* SG13_LV TERMINALS
* Band switches of every stage, then the DAC's level inverters.
let lv_max = 0
foreach stage 0 1 2 3
  foreach bit 0 1 2 3 4
    let plate = v(xring.xs$stage.mp$bit)
    let other = v(xring.xs$stage.mn$bit)
    let gate = v(band$bit)
    let lv_max = max(lv_max, vecmax(abs(plate)))
    let lv_max = max(lv_max, vecmax(abs(other)))
    let lv_max = max(lv_max, vecmax(abs(gate)))
    let lv_max = max(lv_max, vecmax(abs(plate - other)))
    let lv_max = max(lv_max, vecmax(abs(plate - gate)))
    let lv_max = max(lv_max, vecmax(abs(other - gate)))
  end
end
foreach bit 0 1 2 3 4 5
  let output = v(xvi.cb$bit)
  let input = v(ctr$bit)
  let lv_max = max(lv_max, vecmax(abs(output)))
  let lv_max = max(lv_max, vecmax(abs(input)))
  let lv_max = max(lv_max, vecmax(abs(output - input)))
  let lv_max = max(lv_max, vecmax(abs(output - v(vdd))))
  let lv_max = max(lv_max, vecmax(abs(input - v(vdd))))
end
echo lv_max = $&lv_max

* NPN13G2 VCE
* Steady state only, after the bias is up.
let vce_max = 0
foreach stage 0 1 2 3
  let a = v(xring.xs$stage.a)
  let l = v(xring.xs$stage.l)
  let p = v(c{$stage}p)
  let n = v(c{$stage}n)
  let d = n - a
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = p - a
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = n - l
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = p - l
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = a - v(xring.xs$stage.up)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = l - v(xring.xs$stage.un)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = v(xring.xs$stage.t) - v(xring.xs$stage.s)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = v(vcc) - v(e{$stage}p)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = v(vcc) - v(e{$stage}n)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = v(xring.xs$stage.fp) - v(xring.xs$stage.dp)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
  let d = v(xring.xs$stage.fn) - v(xring.xs$stage.dn)
  meas tran x max d from=350n
  let vce_max = max(vce_max, x)
end
let d = v(xvi.da) - v(xvi.ea)
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = v(xvi.db) - v(xvi.eb)
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = v(sp) - v(xvi.fa)
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = v(sn) - v(xvi.fb)
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = v(sp) - v(xvi.ec)
meas tran x max d from=350n
let vce_max = max(vce_max, x)
let d = v(sn) - v(xvi.ec)
meas tran x max d from=350n
let vce_max = max(vce_max, x)
echo vce_max = $&vce_max
.endc
.end
