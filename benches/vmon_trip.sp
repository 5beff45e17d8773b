vctrl monitor trip points
* vctrl ramps up across both thresholds and back down.

vdd vdd 0 {vdd}
vvss vss 0 0
vlo vlos 0 0.45
rlo vlos vlo 10k
vhi vhis 0 0.70
rhi vhis vhi 10k
vc vctrl 0 pwl(0 0.30 1u 0.30 17u 0.85 18u 0.85 34u 0.30)
ibvm ibvm vss 5u
xmon vdd vss vctrl vlo vhi ibvm low high vp_vmon
clow low vss 10f
chigh high vss 10f

.control
set num_threads=1
tran 2n 34u

* TRIP POINTS
meas tran t_lo_up when v(low)='vdd/2' fall=1
meas tran t_hi_up when v(high)='vdd/2' rise=1
meas tran t_hi_dn when v(high)='vdd/2' fall=1
meas tran t_lo_dn when v(low)='vdd/2' rise=1 td=18u
meas tran vlo_rising find v(vctrl) at=t_lo_up
meas tran vhi_rising find v(vctrl) at=t_hi_up
meas tran vhi_falling find v(vctrl) at=t_hi_dn
meas tran vlo_falling find v(vctrl) at=t_lo_dn
let lo_trip = (vlo_rising+vlo_falling)/2
let hi_trip = (vhi_rising+vhi_falling)/2
let lo_hyst_mv = (vlo_rising-vlo_falling)*1000
let hi_hyst_mv = (vhi_rising-vhi_falling)*1000
print lo_trip hi_trip lo_hyst_mv hi_hyst_mv
meas tran idd_ua avg i(vdd) from=0 to=34u
let supply_ua = -idd_ua*1e6
print supply_ua

* TERMINAL VOLTAGES
set lva = ( ibvm ibvm vdd vss ibvm vdd vctrl xmon.la vdd vctrl vctrl vlo xmon.lb vdd vlo vdd vss vss xmon.la xmon.la vss xmon.lb vss vdd xmon.lc vdd xmon.lo vss vdd low low low xmon.ht vss vctrl xmon.ha vss vctrl vctrl vhi xmon.hb vss vhi vhi vdd vdd xmon.ha xmon.ha vdd xmon.hb vdd vss xmon.hc vss high high high )
set lvb = ( vdd xmon.vbn xmon.vbn xmon.vbn xmon.lt xmon.lt xmon.la xmon.lt xmon.la xmon.lt vdd xmon.lb xmon.lt xmon.lb xmon.lt vlo xmon.la xmon.lb xmon.lb xmon.lc xmon.lc xmon.lo xmon.lo xmon.lc xmon.lo xmon.lo xmon.lp xmon.lp xmon.lp xmon.lp vss vdd xmon.vbn xmon.ht xmon.ha xmon.ht xmon.ha xmon.ht vss xmon.hb xmon.ht xmon.hb xmon.ht vss xmon.ha xmon.hb xmon.hb xmon.hc xmon.hc xmon.ho xmon.ho xmon.hc xmon.ho xmon.ho xmon.ho vss vdd )
let lv_max = 0
let k = 1
repeat 57
  let m = vecmax(abs(v($lva[$&k])-v($lvb[$&k])))
  let lv_max = (lv_max+m+abs(lv_max-m))/2
  let k = k+1
end
print lv_max
.endc
.end
