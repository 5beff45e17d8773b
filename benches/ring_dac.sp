centring DAC step and filter time constant at band 16 and mid-window

* SUPPLIES
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* BIAS STAND-INS
* The bias block's currents are a bandgap voltage over rppd, so these follow the sheet resistance.
ibn vcc vbn {0.5m*260/rsh_rppd}
xqbn vbn vbn ebn 0 npn13G2 Nx=1
xrbn ebn 0 0 rppd w=3u l=0.89u
vmid vmid 0 0.575
ibvi ibvi 0 {100u*260/rsh_rppd}
vctrl vctrl 0 0.575

* CONTROLS
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}
vctr0 ctr0 0 0
vctr1 ctr1 0 0
vctr2 ctr2 0 0
vctr3 ctr3 0 0
vctr4 ctr4 0 0
vctr5 ctr5 0 {vdd}

* BLOCKS
xvi vcc vdd 0 vctrl vmid ibvi ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 sp sn vp_vi
xring vcc vdd 0 vbn sp sn band0 band1 band2 band3 band4 c0p c0n c1p c1n c2p c2n c3p c3n e0p e0n e1p e1n e2p e2n e3p e3n vp_ring

* DAC PROBE
iunit xvi.dn xvi.dp dc 0 ac 1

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

* START
ikick c0p 0 pulse(0 0.5m 10p 50p 50p 50p 1)
.options method=trap klu gmin=1e-11

.control
set num_threads=1
op
let vh = v(vdd)
set vhigh = "$&vh"

* FREQUENCY AT FIXED CODES
* Each transient starts from its own operating point, which holds the filter at its DC value.
foreach code 0 31 32 33 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let high = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if high > 0.5
      alter vctr$bit dc=$vhigh
    else
      alter vctr$bit dc=0
    end
  end
  tran 5p 4.5n 0 5p
  meas tran ta when v(c0p)=v(c0n) cross=1 td=2n
  meas tran tb when v(c0p)=v(c0n) cross=7 td=2n
  let f = 3/(tb-ta)
  set f$code = "$&f"
  echo code $code f_ghz = $&f
  destroy all
end

let f0 = $f0
let f31 = $f31
let f32 = $f32
let f33 = $f33
let f63 = $f63
let ctr_step_pct = 100*(f33 - f31)/(2*f32)
let ctr_span_pct = 100*(f63 - f0)/f32
let ctr_step_mean_pct = ctr_span_pct/63
echo ctr_step_pct = $&ctr_step_pct
echo ctr_step_mean_pct = $&ctr_step_mean_pct
echo ctr_span_pct = $&ctr_span_pct

* FILTER TIME CONSTANT
* A code step moves a unit of current from dp to dn, so a small-signal current between those
* nodes stands for it. The ring is linearised at its operating point, and the split follows
* v(sp) - v(sn) within nanoseconds, so the corner of that difference is the filter's corner.
* From code 56 the two diodes carry unequal currents and part of a step passes at once, which
* shows as the level that remains at 100 kHz.
alter vctr0 dc=0
foreach code 32 56
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let high = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    if high > 0.5
      alter vctr$bit dc=$vhigh
    else
      alter vctr$bit dc=0
    end
  end
  ac dec 40 10 100k
  let gain = abs(v(sp) - v(sn))
  let level = gain[0]/sqrt(2)
  meas ac corner when gain=$&level fall=1
  meas ac plateau find gain at=100k
  let tau_us = 1e6/(2*pi*corner)
  let share_fast = plateau/gain[0]
  echo tau{$code}_us = $&tau_us
  echo share{$code}_fast = $&share_fast
  destroy all
end
.endc
.end
