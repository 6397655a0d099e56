rc chain and arm comparator

.param q0=1p qe=10p tb=200n te=300n vfloor=1.3
vdd avdd 0 {vdd}
iblpf iblpf 0 10u
ibcore ibcore 0 10u

* csp_out: quiescent level less a 20 mV test step, the baseline and the event, clipped at the floor
vstep step 0 pwl(0 0 20n 0 21n 0.02)
iqb 0 xb pwl(0 0 {tb} 0 {tb+25n} {q0/25n} {tb+50n} 0)
cqb xb 0 1p
rqb xb 0 2meg
iqe 0 xe pwl(0 0 {te} 0 {te+25n} {qe/25n} {te+50n} 0)
cqe xe 0 1p
rqe xe 0 2meg
bsrc src 0 v = max({vfloor}, {vdd} - 0.3 - v(step) - v(xb) - v(xe))
rout src csp_out 200
cload csp_out 0 1p

* core with its sinks off supplies C_LPF and C_F
vin in 0 2.2
vsum sum 0 0.7
xcore 0 in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core
xsinkbias avdd 0 ibcore in 0 0 0 0 0 0 y1 vbn cg cgm cg0 cg1 cg2 cg3 sink_bias
xdut avdd 0 iblpf csp_out lpf_end arm lpf
carm arm 0 10f

.control
save v(csp_out) v(lpf_end) v(arm) v(xdut.n1) v(avdd)
let run = 0
while run < 2
  if run = 1
    alterparam q0 = 0
    reset
  end
  tran 0.1n 500n
  let half = v(avdd)[0] / 2
  let diff = v(csp_out) - v(xdut.n1)

  if run = 1
    let gap = v(csp_out) - v(lpf_end)
    meas tran area integ gap from=15n to=199n
    meas tran vstart find v(csp_out) at=15n
    meas tran vend find v(csp_out) at=199n
    let tau_sum_ns = area / (vend - vstart) * 1e9
    echo "tau_sum_ns = $&tau_sum_ns"
  end

  meas tran tcross when diff=-0.1 td=300n fall=1
  meas tran tarm when v(arm)=half td=300n rise=1
  meas tran lstart find v(lpf_end) at=300n
  meas tran larm find v(lpf_end) when v(arm)=half td=300n rise=1
  let delay_ns = (tarm - tcross) * 1e9
  let move_mv = (lstart - larm) * 1e3
  if run = 0
    echo "arm_delay_q1_ns = $&delay_ns"
    echo "move_q1_mv = $&move_mv"
  else
    echo "arm_delay_ns = $&delay_ns"
    echo "move_q0_mv = $&move_mv"
  end
  let run = run + 1
end
.endc
.end
