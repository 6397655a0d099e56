csp loop gain by double injection between amp_in and in
.param vm=1 im=0 cstrip=40p held=0

vdd avdd 0 {vdd}
ibias 0 ibias 10u
rbias ibias 0 1meg
xbias avdd 0 ibias ib_csp ib_sch ib_lpf ib_int ib_core ib_hold ib_ctrl bias
vint ib_int avdd 0
vhold ib_hold avdd 0
vctrl ib_ctrl avdd 0

* idle: feedback switch closed, far plate open. held: a reset with c_s in the loop, r_f out.
* sinks off and trim code 1000 in both
vfb fb_on 0 {vdd*(1-held)}
vaux aux_rst 0 {vdd*(1-held)}
vslow slow_cs 0 {vdd*(1-held)}
vrst rst_cs 0 0
ven sink_en 0 0
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xcsp avdd 0 ib_csp amp_in in csp_out fb_on vcl rst_cs slow_cs aux_rst csp
xcore 0 in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core
xsinkbias avdd 0 ib_core in sink_en slow t0 t1 t2 t3 y1 vbn cg cgm cg0 cg1 cg2 cg3 sink_bias
xcal cal_in in calinj
rcal cal_in 0 50
xsch avdd 0 ib_sch csp_out rst slow vcl schmitt
xlpf avdd 0 ib_lpf csp_out lpf_end arm lpf
cload csp_out 0 1p
crst rst 0 10f
carm arm 0 10f

* integrator virtual ground
vsum sum 0 0.7

* held: 1 Mohm across c_s sets the clamp's dc point (x equals in) and is open at the loop's
* frequencies; idle: the keeper holds the far plate and no path is added
rhold in xcsp.fs {1e6 + 1e15*(1-held)}
* starting guesses only: in the held state the far plate switch's latch has two stable states (rst,
* slow and aux_rst all low) and the circuit is in the one that busy's end left, done clear, switch
* closed, x and the far plate at in's level
.nodeset v(xcsp.done)=0 v(xcsp.doneb)={vdd} v(xcsp.encore)={vdd*held} v(xcsp.enb)={vdd*(1-held)} v(xcsp.en)={vdd*held}
.nodeset v(in)={vdd-0.9} v(xcsp.fs)={vdd-0.9} v(xcsp.x)={vdd-(held*0.9)}
.nodeset v(xcsp.fco)={held*0.7+(1-held)*(vdd-0.87)} v(csp_out)={held*1.35+(1-held)*(vdd-0.25)}

cstrip in strip {cstrip}
rstrip strip 0 20

* probe, amp_in on the amplifier side
vinj amp_in in dc 0 ac {vm}
iinj 0 amp_in dc 0 ac {im}

.control
let margin = vector(4)
let crossing = vector(4)
let k = 0
foreach state 0 1
  foreach cs 40p 10p
    alterparam held=$state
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
end

* a failed crossing leaves the margin at zero, which fails the row
let pm40 = margin[0]
let pm10 = margin[1]
let pmcs40 = margin[2]
let pmcs10 = margin[3]
let pmcs = min(pmcs40, pmcs10)
let fc40 = crossing[0]/1e6
let fc10 = crossing[1]/1e6
let fccs40 = crossing[2]/1e6
let fccs10 = crossing[3]/1e6
echo "pm_40p_deg = $&pm40"
echo "pm_10p_deg = $&pm10"
echo "fc_40p_mhz = $&fc40"
echo "fc_10p_mhz = $&fc10"
echo "pm_cs_40p_deg = $&pmcs40"
echo "pm_cs_10p_deg = $&pmcs10"
echo "pm_cs_deg = $&pmcs"
echo "fc_cs_40p_mhz = $&fccs40"
echo "fc_cs_10p_mhz = $&fccs10"
.endc
.end
