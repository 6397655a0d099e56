* xtalk: neighbours of a strip struck with 20 pC, array strip model, strips of cstrip
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/array.inc
* the idle operating point holds to nanovolts, so the event starts at 50 ns
.param tev=50n q_mid=20p
.csparam half={vdd/2}
* the run stops once the strobe is near avdd, so that its crossing of half lies inside the data
.csparam near_top={0.9*vdd}
.csparam half_dig={vdd_dig/2}
.csparam tbase={tev-2n}
.csparam tstart={tev}
.csparam strip_pf={cstrip*1e12}

.option method=gear reltol=2e-4
.control
* the stop needs its node saved
save v(in_mid) v(xmid.strobe) v(csp_out_left) v(csp_out_right) v(busy_left) v(busy_right)
save v(xleft.rst) v(xright.rst) v(xleft.strobe) v(xright.strobe)
stop when v(xmid.strobe) > $&near_top
tran 2n 6u

* struck strip
meas tran mid_strobe when v(xmid.strobe)=$&half rise=1
let mid_strobe_us = 1e6*(mid_strobe - tstart)
echo "strip_pf = $&strip_pf"
echo "mid_strobe_us = $&mid_strobe_us"
meas tran in_rest find v(in_mid) at=$&tbase
let in_rise_v = vecmax(v(in_mid)) - in_rest
echo "in_rise_v = $&in_rise_v"

* neighbours, counted until the struck strip's read strobe
let samples = length(time)
let resets = 0
let strobes = 0
foreach side left right
  let level = v(x{$side}.rst) gt half
  let edges = level[1,samples-1] gt level[0,samples-2]
  let count = mean(edges)*length(edges)
  let resets = resets + count
  echo "resets_{$side} = $&count"

  let level = v(x{$side}.strobe) gt half
  let edges = level[1,samples-1] gt level[0,samples-2]
  let count = mean(edges)*length(edges)
  let strobes = strobes + count
  echo "strobes_{$side} = $&count"

  let level = v(busy_{$side}) gt half_dig
  let edges = level[1,samples-1] gt level[0,samples-2]
  let count = mean(edges)*length(edges)
  echo "busy_{$side} = $&count"

  unlet csp_rest
  meas tran csp_rest find v(csp_out_{$side}) at=$&tbase
  let fall = csp_rest - vecmin(v(csp_out_{$side}))
  echo "fall_{$side}_v = $&fall"
end
echo "resets = $&resets"
echo "strobes = $&strobes"
let resets_strobes = resets + strobes
echo "resets_strobes = $&resets_strobes"
.endc
.end
