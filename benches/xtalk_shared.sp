* xtalk_shared: flat-top of a neighbour struck at the instant of 20 pC on the middle strip
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/array.inc
* the idle operating point holds to nanovolts, so the events start at 50 ns
.param tev=50n q_left=10p
.csparam half={vdd/2}
* runs stop once the strobe is near avdd, so that its crossing of half lies inside the data
.csparam near_top={0.9*vdd}
.csparam tbase={tev-2n}

.option method=gear reltol=1e-4
.control
* 10 pC on the left strip alone
* the stop needs its node saved, and a 10 ns largest step stalls at ss_cold
save v(aux_out_left) v(xleft.strobe)
save v(xleft.xcsp.fs) v(xleft.xcsp.x) v(xmid.xcsp.fs) v(xmid.xcsp.x) v(xright.xcsp.fs) v(xright.xcsp.x)
stop when v(xleft.strobe) > $&near_top
tran 2n 4u
delete all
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
meas tran alone_base find v(aux_out_left) at=$&tbase
meas tran alone_strobe when v(xleft.strobe)=$&half rise=1
meas tran alone_top find v(aux_out_left) at=alone_strobe
let ft_alone_v = alone_top - alone_base
echo "ft_alone_v = $&ft_alone_v"
set ft_alone = "$&ft_alone_v"

* the same with 20 pC on the middle strip
alterparam q_mid = 20p
reset
save v(aux_out_left) v(xleft.strobe)
stop when v(xleft.strobe) > $&near_top
tran 2n 4u
delete all
meas tran shared_base find v(aux_out_left) at=$&tbase
meas tran shared_strobe when v(xleft.strobe)=$&half rise=1
meas tran shared_top find v(aux_out_left) at=shared_strobe
let ft_shared_v = shared_top - shared_base
let shared_pct = 100*abs(ft_shared_v - $ft_alone)/$ft_alone
echo "ft_shared_v = $&ft_shared_v"
echo "shared_pct = $&shared_pct"
.endc
.end
