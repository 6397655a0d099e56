* csp_linearity: csp_out step at its peak for 0.1 to 0.8 pC
* benches/channel_runs.py runs this deck after the channel netlist and the nodesets of the channel at
* rest, so that no operating point of the loop needs gmin stepping
.include $ROOT/benches/harness.inc
.param tev=0.15u
.csparam tbase={tev-2n}
.csparam tstart={tev}

.option method=gear reltol=1e-4
.control
save v(csp_out)
foreach charge 0.1e-12 0.2e-12 0.3e-12 0.4e-12 0.5e-12 0.6e-12 0.7e-12 0.8e-12
  alterparam q1 = $charge
  reset
  * csp_out peaks about 55 ns after the event starts (ss_cold), and the run ends 0.1 us after the start
  let tend = tstart + 0.1u
  tran 1n $&tend
  unlet vrest vlow
  meas tran vrest find v(csp_out) at=tbase
  meas tran vlow min v(csp_out) from=tstart to=tend
  let step = vrest - vlow
  let picocoulomb = $charge*1e12
  echo "$&picocoulomb $&step" >> csp_linearity.txt
end
.endc
