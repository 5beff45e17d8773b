vp_bias operating point, sink compliance and tail load

* SUPPLIES
* The operating point is reached by a supply ramp, because a plain .op of this
* block fails to converge at some corners unless rshunt is set.
vcc vcc 0 pwl(0 0 10u {vcc})
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 0

xdut vcc vdd 0 pd vbn vmid vlo vhi ibcp ibvm ibdt ibvi vp_bias

* COMPLIANCE PROBES
* Low ends until 40 us, high ends after.
vcp ibcp 0 pwl(0 0.3 40u 0.3 40.1u 1.2)
vvm ibvm 0 pwl(0 0.3 40u 0.3 40.1u 1.2)
vdt ibdt 0 pwl(0 0.3 40u 0.3 40.1u 1.2)
vvi ibvi 0 pwl(0 0.5 40u 0.5 40.1u 2.5)

* UNIT TAIL
vtail tail_c 0 0.35
xtail tail_c vbn tail_e 0 npn13G2 Nx=1
xrtail tail_e 0 0 rppd w=10u l=3.58u b=0

* TAIL LOAD
* Six Nx=10 tails, 30 mA at 0.5 mA a unit. Their emitter return is held at
* 1 V, which keeps them off, until 60 us.
vload load_c 0 0.35
vreturn load_r 0 pwl(0 1 60u 1 61u 0)
xload1 load_c vbn load_e1 0 npn13G2 Nx=10
xrload1 load_e1 load_r 0 rppd w=40u l=1.27u b=0
xload2 load_c vbn load_e2 0 npn13G2 Nx=10
xrload2 load_e2 load_r 0 rppd w=40u l=1.27u b=0
xload3 load_c vbn load_e3 0 npn13G2 Nx=10
xrload3 load_e3 load_r 0 rppd w=40u l=1.27u b=0
xload4 load_c vbn load_e4 0 npn13G2 Nx=10
xrload4 load_e4 load_r 0 rppd w=40u l=1.27u b=0
xload5 load_c vbn load_e5 0 npn13G2 Nx=10
xrload5 load_e5 load_r 0 rppd w=40u l=1.27u b=0
xload6 load_c vbn load_e6 0 npn13G2 Nx=10
xrload6 load_e6 load_r 0 rppd w=40u l=1.27u b=0

* VMID SOURCE RESISTANCE PROBE
imid 0 vmid pwl(0 0 80u 0 80.1u 5u)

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
tran 20n 100u uic

* OPERATING POINT
meas tran at_vbg find v(xdut.vbg) at=39u
meas tran at_vbn find v(vbn) at=39u
meas tran at_vmid find v(vmid) at=39u
meas tran at_vlo find v(vlo) at=39u
meas tran at_vhi find v(vhi) at=39u
meas tran at_icc find i(vcc) at=39u
meas tran at_idd find i(vdd) at=39u

* SINKS AT BOTH ENDS OF COMPLIANCE
meas tran at_cp_lo find i(vcp) at=39u
meas tran at_cp_hi find i(vcp) at=59u
meas tran at_vm_lo find i(vvm) at=39u
meas tran at_vm_hi find i(vvm) at=59u
meas tran at_dt_lo find i(vdt) at=39u
meas tran at_dt_hi find i(vdt) at=59u
meas tran at_vi_lo find i(vvi) at=39u
meas tran at_vi_hi find i(vvi) at=59u

* UNIT TAIL, ALONE AND WITH 30 MA OF TAILS ON VBN
meas tran at_tail_free find i(vtail) at=59u
meas tran at_tail_loaded find i(vtail) at=79u
meas tran at_load find i(vload) at=79u
meas tran at_vbn_loaded find v(vbn) at=79u

* VMID SOURCE RESISTANCE
meas tran at_vmid_base find v(vmid) at=79u
meas tran at_vmid_probe find v(vmid) at=99u

* DEVICE LIMITS AFTER START-UP
let vce_ref = v(xdut.ref_y) - v(xdut.ref_e)
let vce_sink = v(xdut.sink_base) - v(xdut.sink_e1)
let vce_cp = v(ibcp) - v(xdut.cp_e1)
let vce_vm = v(ibvm) - v(xdut.vm_e)
let vce_dt = v(ibdt) - v(xdut.dt_e)
let vce_vr = v(xdut.vi_base) - v(xdut.vi_re)
let vce_vi = v(xdut.vi_col) - v(xdut.vi_e)
meas tran vce_q1 max v(xdut.core_a) from=30u to=100u
meas tran vce_q2 max v(xdut.core_r) from=30u to=100u
meas tran vce_qref max vce_ref from=30u to=100u
meas tran vce_qsink max vce_sink from=30u to=100u
meas tran vce_qcp max vce_cp from=30u to=100u
meas tran vce_qvm max vce_vm from=30u to=100u
meas tran vce_qdt max vce_dt from=30u to=100u
meas tran vce_qvr max vce_vr from=30u to=100u
meas tran vce_qvi max vce_vi from=30u to=100u
let vce_max = vce_q1
foreach name vce_q2 vce_qref vce_qsink vce_qcp vce_qvm vce_qdt vce_qvr vce_qvi
  if $name > vce_max
    let vce_max = $name
  end
end
* vp_bias holds no sg13_lv device, so its lv terminal voltage is zero.
let lv_max = 0

* FIGURES
let vbg = at_vbg
let vbn = at_vbn
let vmid = at_vmid
let vlo = at_vlo
let vhi = at_vhi
let icc_ma = -at_icc*1e3
let idd_ua = -at_idd*1e6
print vbg vbn vmid vlo vhi icc_ma idd_ua
let ibcp_lo_ua = -at_cp_lo*1e6
let ibcp_hi_ua = -at_cp_hi*1e6
let ibvm_lo_ua = -at_vm_lo*1e6
let ibvm_hi_ua = -at_vm_hi*1e6
let ibdt_lo_ua = -at_dt_lo*1e6
let ibdt_hi_ua = -at_dt_hi*1e6
let ibvi_lo_ua = -at_vi_lo*1e6
let ibvi_hi_ua = -at_vi_hi*1e6
print ibcp_lo_ua ibcp_hi_ua ibvm_lo_ua ibvm_hi_ua ibdt_lo_ua ibdt_hi_ua ibvi_lo_ua ibvi_hi_ua
let tail_ua = -at_tail_free*1e6
let tail_loaded_ua = -at_tail_loaded*1e6
let tail_shift_pct = 100*(at_tail_loaded - at_tail_free)/at_tail_free
let load_ma = -at_load*1e3
let vbn_loaded = at_vbn_loaded
let vmid_kohm = (at_vmid_probe - at_vmid_base)/5e-6/1e3
print tail_ua tail_loaded_ua tail_shift_pct load_ma vbn_loaded vmid_kohm
print vce_max lv_max
.endc

.end
