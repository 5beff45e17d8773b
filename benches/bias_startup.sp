vp_bias start-up from supply ramps in each order

* BOTH SUPPLIES TOGETHER
vcc_t vcc_t 0 pwl(0 0 10u {vcc})
vdd_t vdd_t 0 pwl(0 0 10u {vdd})
xdut_t vcc_t vdd_t 0 0 vbn_t vmid_t vlo_t vhi_t ibcp_t ibvm_t ibdt_t ibvi_t vp_bias

* sink loads, diode PMOS as in the consumers
vscp_t cp_t ibcp_t 0
xlcp_t cp_t cp_t vdd_t vdd_t sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsvm_t vm_t ibvm_t 0
xlvm_t vm_t vm_t vdd_t vdd_t sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsdt_t dt_t ibdt_t 0
xldt_t dt_t dt_t vdd_t vdd_t sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsvi_t vi_t ibvi_t 0
xlvi_t vi_t vi_t vcc_t vcc_t sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* unit tail and 30 mA of tails
vtail_t tail_c_t 0 0.35
xtail_t tail_c_t vbn_t tail_e_t 0 npn13G2 Nx=1
xrtail_t tail_e_t 0 0 rppd w=10u l=3.58u b=0
xload1_t load_c_t vbn_t load_e1_t 0 npn13G2 Nx=10
xrload1_t load_e1_t 0 0 rppd w=40u l=1.27u b=0
xload2_t load_c_t vbn_t load_e2_t 0 npn13G2 Nx=10
xrload2_t load_e2_t 0 0 rppd w=40u l=1.27u b=0
xload3_t load_c_t vbn_t load_e3_t 0 npn13G2 Nx=10
xrload3_t load_e3_t 0 0 rppd w=40u l=1.27u b=0
xload4_t load_c_t vbn_t load_e4_t 0 npn13G2 Nx=10
xrload4_t load_e4_t 0 0 rppd w=40u l=1.27u b=0
xload5_t load_c_t vbn_t load_e5_t 0 npn13G2 Nx=10
xrload5_t load_e5_t 0 0 rppd w=40u l=1.27u b=0
xload6_t load_c_t vbn_t load_e6_t 0 npn13G2 Nx=10
xrload6_t load_e6_t 0 0 rppd w=40u l=1.27u b=0
vload_t load_c_t 0 0.35

* wires
cw_vbn_t vbn_t 0 60f
cw_vmid_t vmid_t 0 10f
cw_vlo_t vlo_t 0 10f
cw_vhi_t vhi_t 0 10f
cw_ibcp_t ibcp_t 0 10f
cw_ibvm_t ibvm_t 0 10f
cw_ibdt_t ibdt_t 0 10f
cw_ibvi_t ibvi_t 0 10f

* VCC FIRST
vcc_c vcc_c 0 pwl(0 0 10u {vcc})
vdd_c vdd_c 0 pwl(0 0 10u 0 20u {vdd})
xdut_c vcc_c vdd_c 0 0 vbn_c vmid_c vlo_c vhi_c ibcp_c ibvm_c ibdt_c ibvi_c vp_bias

* sink loads, diode PMOS as in the consumers
vscp_c cp_c ibcp_c 0
xlcp_c cp_c cp_c vdd_c vdd_c sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsvm_c vm_c ibvm_c 0
xlvm_c vm_c vm_c vdd_c vdd_c sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsdt_c dt_c ibdt_c 0
xldt_c dt_c dt_c vdd_c vdd_c sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsvi_c vi_c ibvi_c 0
xlvi_c vi_c vi_c vcc_c vcc_c sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* unit tail and 30 mA of tails
vtail_c tail_c_c 0 0.35
xtail_c tail_c_c vbn_c tail_e_c 0 npn13G2 Nx=1
xrtail_c tail_e_c 0 0 rppd w=10u l=3.58u b=0
xload1_c load_c_c vbn_c load_e1_c 0 npn13G2 Nx=10
xrload1_c load_e1_c 0 0 rppd w=40u l=1.27u b=0
xload2_c load_c_c vbn_c load_e2_c 0 npn13G2 Nx=10
xrload2_c load_e2_c 0 0 rppd w=40u l=1.27u b=0
xload3_c load_c_c vbn_c load_e3_c 0 npn13G2 Nx=10
xrload3_c load_e3_c 0 0 rppd w=40u l=1.27u b=0
xload4_c load_c_c vbn_c load_e4_c 0 npn13G2 Nx=10
xrload4_c load_e4_c 0 0 rppd w=40u l=1.27u b=0
xload5_c load_c_c vbn_c load_e5_c 0 npn13G2 Nx=10
xrload5_c load_e5_c 0 0 rppd w=40u l=1.27u b=0
xload6_c load_c_c vbn_c load_e6_c 0 npn13G2 Nx=10
xrload6_c load_e6_c 0 0 rppd w=40u l=1.27u b=0
vload_c load_c_c 0 0.35

* wires
cw_vbn_c vbn_c 0 60f
cw_vmid_c vmid_c 0 10f
cw_vlo_c vlo_c 0 10f
cw_vhi_c vhi_c 0 10f
cw_ibcp_c ibcp_c 0 10f
cw_ibvm_c ibvm_c 0 10f
cw_ibdt_c ibdt_c 0 10f
cw_ibvi_c ibvi_c 0 10f

* VDD FIRST
vcc_d vcc_d 0 pwl(0 0 10u 0 20u {vcc})
vdd_d vdd_d 0 pwl(0 0 10u {vdd})
xdut_d vcc_d vdd_d 0 0 vbn_d vmid_d vlo_d vhi_d ibcp_d ibvm_d ibdt_d ibvi_d vp_bias

* sink loads, diode PMOS as in the consumers
vscp_d cp_d ibcp_d 0
xlcp_d cp_d cp_d vdd_d vdd_d sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsvm_d vm_d ibvm_d 0
xlvm_d vm_d vm_d vdd_d vdd_d sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsdt_d dt_d ibdt_d 0
xldt_d dt_d dt_d vdd_d vdd_d sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsvi_d vi_d ibvi_d 0
xlvi_d vi_d vi_d vcc_d vcc_d sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* unit tail and 30 mA of tails
vtail_d tail_c_d 0 0.35
xtail_d tail_c_d vbn_d tail_e_d 0 npn13G2 Nx=1
xrtail_d tail_e_d 0 0 rppd w=10u l=3.58u b=0
xload1_d load_c_d vbn_d load_e1_d 0 npn13G2 Nx=10
xrload1_d load_e1_d 0 0 rppd w=40u l=1.27u b=0
xload2_d load_c_d vbn_d load_e2_d 0 npn13G2 Nx=10
xrload2_d load_e2_d 0 0 rppd w=40u l=1.27u b=0
xload3_d load_c_d vbn_d load_e3_d 0 npn13G2 Nx=10
xrload3_d load_e3_d 0 0 rppd w=40u l=1.27u b=0
xload4_d load_c_d vbn_d load_e4_d 0 npn13G2 Nx=10
xrload4_d load_e4_d 0 0 rppd w=40u l=1.27u b=0
xload5_d load_c_d vbn_d load_e5_d 0 npn13G2 Nx=10
xrload5_d load_e5_d 0 0 rppd w=40u l=1.27u b=0
xload6_d load_c_d vbn_d load_e6_d 0 npn13G2 Nx=10
xrload6_d load_e6_d 0 0 rppd w=40u l=1.27u b=0
vload_d load_c_d 0 0.35

* wires
cw_vbn_d vbn_d 0 60f
cw_vmid_d vmid_d 0 10f
cw_vlo_d vlo_d 0 10f
cw_vhi_d vhi_d 0 10f
cw_ibcp_d ibcp_d 0 10f
cw_ibvm_d ibvm_d 0 10f
cw_ibdt_d ibdt_d 0 10f
cw_ibvi_d ibvi_d 0 10f
.control
set num_threads=1
* Gear integration, because trap rings in the probe currents after the sharp
* edges and no frequency is measured here.
option method=gear
tran 20n 60u 0 20n uic

* SETTLING
* Each output is compared with its value at 60 us. The time printed is the last
* moment any of them was more than 1% away, counted from the start of the first
* supply ramp.
foreach s t c d
  let trace = v(xdut_{$s}.vbg)
  let final = trace[length(trace)-1]
  let away = abs(trace - final) gt 0.01*abs(final)
  let settle = vecmax(away*time)
  foreach signal v(vbn_$s) v(vmid_$s) v(vlo_$s) v(vhi_$s) i(vtail_$s) i(vscp_$s) i(vsvm_$s) i(vsdt_$s) i(vsvi_$s)
    let trace = $signal
    let final = trace[length(trace)-1]
    let away = abs(trace - final) gt 0.01*abs(final)
    let last = vecmax(away*time)
    if last > settle
      let settle = last
    end
  end
  let settle_$s = settle*1e6
  let trace = i(vtail_$s)
  let tail_$s = -trace[length(trace)-1]*1e6
  let trace = v(vmid_$s)
  let vmid_$s = trace[length(trace)-1]
end

* DEVICE LIMITS OVER THE RAMPS
let vce_max = 0
foreach s t c d
  let vce = vecmax(v(xdut_{$s}.core_a))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(xdut_{$s}.core_r))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(xdut_{$s}.ref_y) - v(xdut_{$s}.ref_e))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(xdut_{$s}.sink_base) - v(xdut_{$s}.sink_e1))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(ibcp_$s) - v(xdut_{$s}.cp_e1))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(ibvm_$s) - v(xdut_{$s}.vm_e))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(ibdt_$s) - v(xdut_{$s}.dt_e))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(xdut_{$s}.vi_base) - v(xdut_{$s}.vi_re))
  if vce > vce_max
    let vce_max = vce
  end
  let vce = vecmax(v(xdut_{$s}.vi_col) - v(xdut_{$s}.vi_e))
  if vce > vce_max
    let vce_max = vce
  end
end

* FIGURES
let settle_together_us = settle_t
let settle_vcc_first_us = settle_c
let settle_vdd_first_us = settle_d
let tail_together_ua = tail_t
let tail_vcc_first_ua = tail_c
let tail_vdd_first_ua = tail_d
let vmid_together = vmid_t
let vmid_vcc_first = vmid_c
let vmid_vdd_first = vmid_d
* vp_bias holds no sg13_lv device, so its lv terminal voltage is zero.
let lv_max = 0
print settle_together_us settle_vcc_first_us settle_vdd_first_us
print tail_together_ua tail_vcc_first_ua tail_vdd_first_ua
print vmid_together vmid_vcc_first vmid_vdd_first
print vce_max lv_max
.endc

.end
