csp loop gain by double injection between amp_in and in
.param vm=1 im=0 cstrip=40p

vdd avdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
xbias avdd 0 ibias ib_csp ib_sch ib_lpf ib_int ib_core ib_hold ib_ctrl bias
vint ib_int avdd 0
vhold ib_hold avdd 0
vctrl ib_ctrl avdd 0

* feedback switch closed, sinks off, trim code 1000
vfb fb_on 0 {vdd}
ven sink_en 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xcsp avdd 0 ib_csp amp_in in csp_out fb_on csp
xcore 0 in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core
xsinkbias avdd 0 ib_core in sink_en slow t0 t1 t2 t3 y1 vbn cg cgm cg0 cg1 cg2 cg3 sink_bias
xcal cal_in in calinj
rcal cal_in 0 50
xsch avdd 0 ib_sch csp_out rst slow schmitt
xlpf avdd 0 ib_lpf csp_out lpf_end arm lpf
cload csp_out 0 1p
crst rst 0 10f
carm arm 0 10f

* integrator virtual ground
vsum sum 0 0.7

cstrip in strip {cstrip}
rstrip strip 0 20

* probe, amp_in on the amplifier side
vinj amp_in in dc 0 ac {vm}
iinj 0 amp_in dc 0 ac {im}

.control
let margin = vector(2)
let crossing = vector(2)
let k = 0
foreach cs 40p 10p
  alterparam cstrip=$cs
  alterparam vm=1
  alterparam im=0
  reset
  ac dec 40 1k 1g
  set first = $curplot
  alterparam vm=0
  alterparam im=1
  reset
  ac dec 40 1k 1g
  let v1 = {$first}.v(amp_in)
  let i1 = {$first}.i(vinj)
  let t = -1/(1-1/(2*(i1*v(amp_in)-v1*i(vinj))+v1+i(vinj)))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc = -1
  meas ac fc when tdb=0
  if fc > 0
    let phc = 1e9
    meas ac phc find tph at=fc
    if phc < 1e8
      let margin[k] = 180 + phc
      let crossing[k] = fc
    end
  end
  let k = k + 1
end

* a failed crossing leaves the margin at zero, which fails the row
let pm40 = margin[0]
let pm10 = margin[1]
let fc40 = crossing[0]/1e6
let fc10 = crossing[1]/1e6
echo "pm_40p_deg = $&pm40"
echo "pm_10p_deg = $&pm10"
echo "fc_40p_mhz = $&fc40"
echo "fc_10p_mhz = $&fc10"
.endc
.end
