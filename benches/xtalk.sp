* xtalk: neighbours of a strip struck with 20 pC, array strip model, strips of cstrip
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/array.inc
* the idle operating point holds to nanovolts, so the event starts at 50 ns
.param tev=50n q_mid=20p
.csparam half={vdd/2}
.csparam half_dig={vdd_dig/2}
.csparam tbase={tev-2n}
.csparam tstart={tev}
* the neighbours are read 5 us after the event's start, and the run ends just past it
.csparam tafter={tev+5u}
.csparam tstop={tev+5.02u}
.csparam strip_pf={cstrip*1e12}

.option method=gear reltol=1e-4
.control
save v(in_mid) v(xmid.strobe) v(csp_out_left) v(csp_out_right) v(busy_left) v(busy_right)
save v(xleft.rst) v(xright.rst) v(xleft.strobe) v(xright.strobe)
save v(xleft.xcsp.fs) v(xleft.xcsp.x) v(xmid.xcsp.fs) v(xmid.xcsp.x) v(xright.xcsp.fs) v(xright.xcsp.x)
tran 2n $&tstop

* the far plates' distance from x at the operating point, where the keepers alone hold them
let far_plate_mv = 0
foreach side left mid right
  let distance = 1e3*abs(v(x{$side}.xcsp.fs)[0] - v(x{$side}.xcsp.x)[0])
  echo "far_plate_{$side}_mv = $&distance"
  if distance > far_plate_mv
    let far_plate_mv = distance
  end
end
echo "far_plate_mv = $&far_plate_mv"

* struck strip
meas tran mid_strobe when v(xmid.strobe)=$&half rise=1
let mid_strobe_us = 1e6*(mid_strobe - tstart)
echo "strip_pf = $&strip_pf"
echo "mid_strobe_us = $&mid_strobe_us"
meas tran in_rest find v(in_mid) at=$&tbase
let in_rise_v = vecmax(v(in_mid)) - in_rest
echo "in_rise_v = $&in_rise_v"

* neighbours: resets, strobes and busy pulses over the whole run, then csp_out and the far plate
* 5 us after the event against their levels at rest
let samples = length(time)
let resets = 0
let strobes = 0
let after_csp_mv = 0
let after_plate_mv = 0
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

  unlet csp_after
  meas tran csp_after find v(csp_out_{$side}) at=$&tafter
  let offset = 1e3*abs(csp_after - csp_rest)
  echo "after_csp_{$side}_mv = $&offset"
  if offset > after_csp_mv
    let after_csp_mv = offset
  end
  unlet plate_rest
  unlet plate_after
  meas tran plate_rest find v(x{$side}.xcsp.fs) at=$&tbase
  meas tran plate_after find v(x{$side}.xcsp.fs) at=$&tafter
  let offset = 1e3*abs(plate_after - plate_rest)
  echo "after_plate_{$side}_mv = $&offset"
  if offset > after_plate_mv
    let after_plate_mv = offset
  end
end
echo "after_csp_mv = $&after_csp_mv"
echo "after_plate_mv = $&after_plate_mv"
echo "resets = $&resets"
echo "strobes = $&strobes"
let resets_strobes = resets + strobes
echo "resets_strobes = $&resets_strobes"
.endc
.end
