* inl: flat-top at seven charges on a zero baseline, trim code 8
* benches/channel_runs.py runs this deck after the channel netlist and the nodesets of the channel at
* rest, so that no charge's operating point needs gmin stepping
.include $ROOT/benches/harness.inc
.param tev=0.15u
.csparam half={vdd/2}
.csparam tbase={tev-2n}
.csparam tstart={tev}
vtrip trip 0 {0.75*vdd}

.option method=gear reltol=1e-4
.control
save v(aux_out) v(xchan.strobe) v(trip)
foreach charge 2e-12 5e-12 8e-12 11e-12 14e-12 17e-12 20e-12
  alterparam q1 = $charge
  reset
  * each run ends at its read strobe, or fails without one
  stop when v(xchan.strobe) > trip
  let limit = tstart + $charge/8u + 1.2u
  tran 2n $&limit
  unlet vbase tstrobe vtop
  meas tran vbase find v(aux_out) at=tbase
  meas tran tstrobe when v(xchan.strobe)=half rise=1
  meas tran vtop find v(aux_out) at=tstrobe
  let height = vtop - vbase
  let picocoulomb = $charge*1e12
  echo "$&picocoulomb $&height" >> inl.txt
end
.endc
