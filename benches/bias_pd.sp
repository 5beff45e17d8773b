vp_bias power-down and recovery

* SUPPLIES
vcc vcc 0 pwl(0 0 10u {vcc})
vdd vdd 0 pwl(0 0 10u {vdd})

* POWER-DOWN
* Asserted from 30 to 60 us with 100 ps edges.
vpd pd 0 pwl(0 0 30u 0 30.0001u {vdd} 60u {vdd} 60.0001u 0)

xdut vcc vdd 0 pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi vp_bias

* COMPLIANCE PROBES
* High ends, where an off sink leaks most.
vcp ibcp 0 1.2
vvm ibvm 0 1.2
vdt ibdt 0 1.2
vvi ibvi 0 2.5

* UNIT TAIL
vtail tail_c 0 0.35
xtail tail_c vbn tail_e 0 npn13G2 Nx=1
xrtail tail_e 0 0 rppd w=10u l=3.58u b=0

* WIRES
cw_vbn vbn 0 60f
cw_vmid vmid 0 10f
cw_vlo vlo 0 10f
cw_vhi vhi 0 10f
cw_ibcp ibcp 0 10f
cw_ibvm ibvm 0 10f
cw_ibdt ibdt 0 10f
cw_ibvi ibvi 0 10f

.control
set num_threads=1
* Gear integration, because trap rings in the probe currents after the sharp
* edges and no frequency is measured here.
option method=gear
tran 20n 90u 0 20n uic

* ON AND OFF
meas tran on_cp find i(vcp) at=29u
meas tran on_vm find i(vvm) at=29u
meas tran on_dt find i(vdt) at=29u
meas tran on_vi find i(vvi) at=29u
meas tran on_tail find i(vtail) at=29u
meas tran off_cp find i(vcp) at=59u
meas tran off_vm find i(vvm) at=59u
meas tran off_dt find i(vdt) at=59u
meas tran off_vi find i(vvi) at=59u
meas tran off_tail find i(vtail) at=59u
meas tran off_vbn find v(vbn) at=59u
meas tran off_vmid find v(vmid) at=59u
meas tran off_icc find i(vcc) at=59u
meas tran off_idd find i(vdd) at=59u

* RECOVERY
* The last moment after 60 us that any output is more than 1% from its value
* at 90 us.
let restart = 0
foreach signal v(vbn) v(vmid) v(vlo) v(vhi) i(vtail) i(vcp) i(vvm) i(vdt) i(vvi)
  let trace = $signal
  let final = trace[length(trace)-1]
  let away = abs(trace - final) gt 0.01*abs(final)
  let last = vecmax(away*time)
  if last > restart
    let restart = last
  end
end

* DEVICE LIMITS FROM 20 US
let vce_ref = v(xdut.ref_y) - v(xdut.ref_e)
let vce_sink = v(xdut.sink_base) - v(xdut.sink_e1)
let vce_cp = v(ibcp) - v(xdut.cp_e1)
let vce_vm = v(ibvm) - v(xdut.vm_e)
let vce_dt = v(ibdt) - v(xdut.dt_e)
let vce_vr = v(xdut.vi_base) - v(xdut.vi_re)
let vce_vi = v(xdut.vi_col) - v(xdut.vi_e)
meas tran vce_q1 max v(xdut.core_a) from=20u to=90u
meas tran vce_q2 max v(xdut.core_r) from=20u to=90u
meas tran vce_qref max vce_ref from=20u to=90u
meas tran vce_qsink max vce_sink from=20u to=90u
meas tran vce_qcp max vce_cp from=20u to=90u
meas tran vce_qvm max vce_vm from=20u to=90u
meas tran vce_qdt max vce_dt from=20u to=90u
meas tran vce_qvr max vce_vr from=20u to=90u
meas tran vce_qvi max vce_vi from=20u to=90u
let vce_max = vce_q1
foreach name vce_q2 vce_qref vce_qsink vce_qcp vce_qvm vce_qdt vce_qvr vce_qvi
  if $name > vce_max
    let vce_max = $name
  end
end

* FIGURES
let ibcp_off_pct = 100*off_cp/on_cp
let ibvm_off_pct = 100*off_vm/on_vm
let ibdt_off_pct = 100*off_dt/on_dt
let ibvi_off_pct = 100*off_vi/on_vi
let tail_off_pct = 100*off_tail/on_tail
let off_pct_max = ibcp_off_pct
foreach name ibvm_off_pct ibdt_off_pct ibvi_off_pct tail_off_pct
  if $name > off_pct_max
    let off_pct_max = $name
  end
end
let vbn_off = off_vbn
let vmid_off = off_vmid
let icc_off_ua = -off_icc*1e6
let idd_off_ua = -off_idd*1e6
let restart_us = (restart - 60e-6)*1e6
* vp_bias holds no sg13_lv device, so its lv terminal voltage is zero.
let lv_max = 0
print ibcp_off_pct ibvm_off_pct ibdt_off_pct ibvi_off_pct tail_off_pct off_pct_max
print vbn_off vmid_off icc_off_ua idd_off_ua restart_us
print vce_max lv_max
.endc

.end
