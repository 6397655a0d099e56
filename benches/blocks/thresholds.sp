schmitt thresholds, replica level and delay
.param vtop={vdd-0.1} vlow=1.0 slow=0.25e6 fast=10e6
.param t1={1u+(vtop-vlow)/slow} t2={t1+1u} t3={t2+(vtop-vlow)/slow}
.param t4={t3+1u} t5={t4+(vtop-vlow)/fast} t6={t5+0.3u} t7={t6+(vtop-vlow)/fast}

vdd avdd 0 {vdd}
vddc avddc 0 {vdd}
iib ib 0 10u
xdut avdd 0 ib csp_out rst slow_out vcl schmitt
cslow slow_out 0 10f
crst rst 0 10f

* csp_out from a source through the follower's output impedance, slow ramps then 10 mV/ns
vsrc drive 0 pwl(0 {vtop} 1u {vtop} {t1} {vlow} {t2} {vlow} {t3} {vtop} {t4} {vtop}
+ {t5} {vlow} {t6} {vlow} {t7} {vtop} {t7+0.3u} {vtop})
rsrc drive csp_out 500
cload csp_out 0 1p

* csp resting in a closed loop, for comparison with the replica
iibc ibc 0 10u
vfb fb_on 0 {vdd}
vidle idle 0 0
xcsp avddc 0 ibc in in csp_rest fb_on vcl idle avddc avddc csp
xcf in csp_rest cap_cmim w=25.8e-6 l=25.8e-6 m=1
rstrip in strip 20
cstrip strip 0 10p
ccsp csp_rest 0 1p

.option method=gear

.control
save v(avdd) i(vdd) v(csp_out) v(rst) v(slow_out) v(xdut.vrep) v(xdut.vfl) v(csp_rest)
tran 1n 24u

let half = v(avdd)[0]/2
meas tran vq_v find v(xdut.vrep) at=0.5u
meas tran floor_v find v(xdut.vfl) at=0.5u
meas tran vq_csp_v find v(csp_rest) at=0.5u
meas tran idd find i(vdd) at=0.5u

* trip levels from the slow ramps, delays from the fast ones
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tf2 = -1
let tin1 = -1
let tin2 = -1
meas tran tr1 when v(rst)=half rise=1
meas tran tf1 when v(rst)=half fall=1
meas tran tr2 when v(rst)=half rise=2
meas tran tf2 when v(rst)=half fall=2
if tr1 > 0 and tf1 > 0
  meas tran vth1_v find v(csp_out) at=tr1
  meas tran vth2_v find v(csp_out) at=tf1
  let tdfast = tf1 + 0.5u
  let level = vth1_v
  meas tran tin1 when v(csp_out)=level fall=1 td=tdfast
  let level = vth2_v
  meas tran tin2 when v(csp_out)=level rise=1 td=tdfast
end
if tr2 > 0 and tin1 > 0 and tf2 > 0 and tin2 > 0
  let delay = (tr2 - tin1)*1e9
  let delay_rise = (tf2 - tin2)*1e9
  let rep_err = (vq_v - vq_csp_v)*1e3
  let gap = (vq_csp_v - vth2_v)*1e3
  echo "vq_v = $&vq_v"
  echo "vq_csp_v = $&vq_csp_v"
  echo "rep_err_mv = $&rep_err"
  echo "floor_v = $&floor_v"
  echo "vth1_v = $&vth1_v"
  echo "vth2_v = $&vth2_v"
  echo "th2_gap_mv = $&gap"
  meas tran tslow when v(slow_out)=half fall=1
  meas tran vth3_v find v(csp_out) at=tslow
  let window = (vth2_v - vth3_v)*1e3
  echo "vth3_v = $&vth3_v"
  echo "slow_window_mv = $&window"
  echo "delay_ns = $&delay"
  echo "delay_rise_ns = $&delay_rise"
  let supply = -idd*1e6
  echo "supply_ua = $&supply"
else
  echo "threshold crossings missing, no figures printed"
end
.endc
.end
