pump currents over the control window
* Six pumps hold vctrl at the swept voltage: codes 0, 5 and 15, each once with UP on and once with DN on.

vdd vdd 0 {vdd}
vvss vss 0 0
vmid vmids 0 0.575
rmid vmids vmid 10k
vc vc 0 0.575
vhi hi 0 {vdd}
vlo lo 0 0

* UP ON
xu0 vdd vss hi lo lo hi lo lo lo lo lo vmid ibu0 cu0 vp_cp
xu5 vdd vss hi lo lo hi lo hi lo hi lo vmid ibu5 cu5 vp_cp
xu15 vdd vss hi lo lo hi lo hi hi hi hi vmid ibu15 cu15 vp_cp
iu0 ibu0 vss 10u
iu5 ibu5 vss 10u
iu15 ibu15 vss 10u
vmu0 vc cu0 0
vmu5 vc cu5 0
vmu15 vc cu15 0

* DN ON
xd0 vdd vss lo hi hi lo lo lo lo lo lo vmid ibd0 cd0 vp_cp
xd5 vdd vss lo hi hi lo lo hi lo hi lo vmid ibd5 cd5 vp_cp
xd15 vdd vss lo hi hi lo lo hi hi hi hi vmid ibd15 cd15 vp_cp
id0 ibd0 vss 10u
id5 ibd5 vss 10u
id15 ibd15 vss 10u
vmd0 vc cd0 0
vmd5 vc cd5 0
vmd15 vc cd15 0

.control
set num_threads=1
dc vc 0.3 0.85 0.005

* CURRENTS IN UA AND MISMATCH IN PERCENT
let mismatch_max = 0
let iup_c0_v030 = -i(vmu0)[0]*1e6
let idn_c0_v030 = i(vmd0)[0]*1e6
let mismatch_c0_v030 = 200*(iup_c0_v030-idn_c0_v030)/(iup_c0_v030+idn_c0_v030)
let m = abs(mismatch_c0_v030)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c0_v030 idn_c0_v030 mismatch_c0_v030
let iup_c0_v048 = -i(vmu0)[36]*1e6
let idn_c0_v048 = i(vmd0)[36]*1e6
let mismatch_c0_v048 = 200*(iup_c0_v048-idn_c0_v048)/(iup_c0_v048+idn_c0_v048)
let m = abs(mismatch_c0_v048)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c0_v048 idn_c0_v048 mismatch_c0_v048
let iup_c0_v058 = -i(vmu0)[55]*1e6
let idn_c0_v058 = i(vmd0)[55]*1e6
let mismatch_c0_v058 = 200*(iup_c0_v058-idn_c0_v058)/(iup_c0_v058+idn_c0_v058)
let m = abs(mismatch_c0_v058)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c0_v058 idn_c0_v058 mismatch_c0_v058
let iup_c0_v085 = -i(vmu0)[110]*1e6
let idn_c0_v085 = i(vmd0)[110]*1e6
let mismatch_c0_v085 = 200*(iup_c0_v085-idn_c0_v085)/(iup_c0_v085+idn_c0_v085)
let m = abs(mismatch_c0_v085)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c0_v085 idn_c0_v085 mismatch_c0_v085
let iup_c5_v030 = -i(vmu5)[0]*1e6
let idn_c5_v030 = i(vmd5)[0]*1e6
let mismatch_c5_v030 = 200*(iup_c5_v030-idn_c5_v030)/(iup_c5_v030+idn_c5_v030)
let m = abs(mismatch_c5_v030)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c5_v030 idn_c5_v030 mismatch_c5_v030
let iup_c5_v048 = -i(vmu5)[36]*1e6
let idn_c5_v048 = i(vmd5)[36]*1e6
let mismatch_c5_v048 = 200*(iup_c5_v048-idn_c5_v048)/(iup_c5_v048+idn_c5_v048)
let m = abs(mismatch_c5_v048)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c5_v048 idn_c5_v048 mismatch_c5_v048
let iup_c5_v058 = -i(vmu5)[55]*1e6
let idn_c5_v058 = i(vmd5)[55]*1e6
let mismatch_c5_v058 = 200*(iup_c5_v058-idn_c5_v058)/(iup_c5_v058+idn_c5_v058)
let m = abs(mismatch_c5_v058)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c5_v058 idn_c5_v058 mismatch_c5_v058
let iup_c5_v085 = -i(vmu5)[110]*1e6
let idn_c5_v085 = i(vmd5)[110]*1e6
let mismatch_c5_v085 = 200*(iup_c5_v085-idn_c5_v085)/(iup_c5_v085+idn_c5_v085)
let m = abs(mismatch_c5_v085)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c5_v085 idn_c5_v085 mismatch_c5_v085
let iup_c15_v030 = -i(vmu15)[0]*1e6
let idn_c15_v030 = i(vmd15)[0]*1e6
let mismatch_c15_v030 = 200*(iup_c15_v030-idn_c15_v030)/(iup_c15_v030+idn_c15_v030)
let m = abs(mismatch_c15_v030)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c15_v030 idn_c15_v030 mismatch_c15_v030
let iup_c15_v048 = -i(vmu15)[36]*1e6
let idn_c15_v048 = i(vmd15)[36]*1e6
let mismatch_c15_v048 = 200*(iup_c15_v048-idn_c15_v048)/(iup_c15_v048+idn_c15_v048)
let m = abs(mismatch_c15_v048)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c15_v048 idn_c15_v048 mismatch_c15_v048
let iup_c15_v058 = -i(vmu15)[55]*1e6
let idn_c15_v058 = i(vmd15)[55]*1e6
let mismatch_c15_v058 = 200*(iup_c15_v058-idn_c15_v058)/(iup_c15_v058+idn_c15_v058)
let m = abs(mismatch_c15_v058)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c15_v058 idn_c15_v058 mismatch_c15_v058
let iup_c15_v085 = -i(vmu15)[110]*1e6
let idn_c15_v085 = i(vmd15)[110]*1e6
let mismatch_c15_v085 = 200*(iup_c15_v085-idn_c15_v085)/(iup_c15_v085+idn_c15_v085)
let m = abs(mismatch_c15_v085)
let mismatch_max = (mismatch_max+m+abs(mismatch_max-m))/2
print iup_c15_v085 idn_c15_v085 mismatch_c15_v085
print mismatch_max

.endc
.end
