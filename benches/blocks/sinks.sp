reset sinks and trim of the core

.param tstep=1u
.csparam period={tstep}
vdd avdd 0 {vdd}
iib ib 0 10u
vin in 0 2.2
vsum sum 0 0.7
vcsp csp_out 0 2.7
vlpf lpf_end 0 2.7

* sink_en pulses once for the switching charge, then stays high for the code sweep
ven en_src 0 pwl(0 0 20n 0 21n {vdd} 250n {vdd} 251n 0 400n 0 401n {vdd})
ren en_src sink_en 1k

* slow stays low through the code sweep, then rises for the slow end
vslow slow_src 0 pwl(0 0 {17*tstep} 0 {17*tstep+1n} {vdd})
rslow slow_src slow 1k

* code counts 8..15, 0..7, one code each tstep
vt0 t0 0 pulse(0 {vdd} {tstep} 1n 1n {tstep-1n} {2*tstep})
vt1 t1 0 pulse(0 {vdd} {2*tstep} 1n 1n {2*tstep-1n} {4*tstep})
vt2 t2 0 pulse(0 {vdd} {4*tstep} 1n 1n {4*tstep-1n} {8*tstep})
vt3 t3 0 pulse({vdd} 0 {8*tstep} 1n 1n {8*tstep-1n} {16*tstep})

xdut 0 in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core
xsinkbias avdd 0 ib in sink_en slow t0 t1 t2 t3 y1 vbn cg cgm cg0 cg1 cg2 cg3 sink_bias

.control
save i(vin) i(vsum) v(sink_en) v(avdd)
let stop = 17.5 * period
tran 0.2n $&stop
let i1 = -i(vin)
let i2 = -i(vsum)
let half = v(avdd)[0] / 2

meas tran ires1 find i1 at=200n
meas tran ires2 find i2 at=200n
meas tran ires1_end find i1 at=490n
meas tran ires2_end find i2 at=490n
meas tran t_on when v(sink_en)=half rise=1
meas tran t_off when v(sink_en)=half fall=1
meas tran q_on integ i1 from=0 to=150n
meas tran q_off integ i1 from=150n to=390n
let qsw_on_fc = (q_on - ires1 * (150n - t_on)) * 1e15
let qsw_off_fc = (q_off - ires1 * (t_off - 150n)) * 1e15
let qsw_fc = qsw_on_fc + qsw_off_fc
let ires1_ua = ires1 * 1e6
let ires2_ua = ires2 * 1e6
echo "ires1_ua = $&ires1_ua"
echo "ires2_ua = $&ires2_ua"
echo "qsw_on_fc = $&qsw_on_fc"
echo "qsw_off_fc = $&qsw_off_fc"
echo "qsw_fc = $&qsw_fc"

* ratio at each code, read 20 ns before the code changes; code 8 is read on its second turn
* because the sinks come back on during its first. A code change kicks vcas by up to about 40 mV,
* which settles with a time constant near 0.12 us, so each code is held 1 us.
let ratios = vector(16)
let index = 1
while index < 17
  let code = (index + 8) % 16
  let when = (index + 1) * period - 20n
  meas tran ia find i1 at=$&when
  meas tran ib find i2 at=$&when
  let ratios[code] = ib / ia
  let index = index + 1
end
let code = 0
while code < 16
  let value = ratios[code]
  echo "ratio_c$&code = $&value"
  let code = code + 1
end
let step_pct = (ratios[15] - ratios[0]) / 15 * 100
echo "step_pct = $&step_pct"
let step_min_pct = 1e9
let step_max_pct = -1e9
let code = 0
while code < 15
  let step = 100 * (ratios[code + 1] - ratios[code])
  if step < step_min_pct
    let step_min_pct = step
  end
  if step > step_max_pct
    let step_max_pct = step
  end
  let code = code + 1
end
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"

* slow end, main cascodes and trim off
let when = stop - 20n
meas tran ia_slow find i1 at=$&when
meas tran ib_slow find i2 at=$&when
let slow_ratio = ib_slow / ia_slow
let slow_ires1_ua = ia_slow * 1e6
echo "slow_ratio = $&slow_ratio"
echo "slow_ires1_ua = $&slow_ires1_ua"
.endc
.end
