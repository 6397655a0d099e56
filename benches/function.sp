* function: flat-top of a 10 pC event at trim code 8
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param tev=0.15u

* C_AUX test structure, same units as the integrator's
.param caux_w=96.5u caux_l=96.5u
.csparam caux_units=1
.csparam test_charge={ctest}
.csparam half={vdd/2}
.csparam half_dig={vdd_dig/2}
.csparam tbase={tev-2n}
.csparam tstart={tev}
* a known charge, 2 pC, on the test structure gives its capacitance
.param ctest=2p
icref 0 cref pwl(0 0 10n 0 60n {2*ctest/100n} 110n 0)
xcref cref 0 cap_cmim w={caux_w} l={caux_l}
vtrip trip 0 {0.75*vdd}

.option method=gear reltol=1e-4
.control
save v(aux_out) v(xchan.strobe) v(xchan.aux_rst) v(busy) v(cref) v(trip) v(xchan.xcsp.fs) v(xchan.xcsp.x)
stop when v(xchan.strobe) > trip
tran 2n 3.2u
* the far plate's distance from x at the operating point, where the keeper alone holds it
let far_plate_mv = 1e3*abs(v(xchan.xcsp.fs)[0] - v(xchan.xcsp.x)[0])
echo "far_plate_mv = $&far_plate_mv"
meas tran vtest find v(cref) at=tbase
meas tran vbase find v(aux_out) at=tbase
meas tran tstrobe when v(xchan.strobe)=half rise=1
meas tran vtop find v(aux_out) at=tstrobe
let caux = test_charge/vtest*caux_units
let caux_pf = caux*1e12
let ideal = 10p/caux
let height = vtop - vbase
let error = 100*abs(height - ideal)/ideal
let strobe_us = (tstrobe - tstart)*1e6
echo "ft_v = $&height"
echo "ideal_v = $&ideal"
echo "caux_pf = $&caux_pf"
echo "strobe_us = $&strobe_us"
echo "ft_error_pct = $&error"

* on to 0.1 us past SW_AUX closing, where a second busy pulse would show
delete all
stop when v(xchan.aux_rst) > trip
resume
meas tran tclose when v(xchan.aux_rst)=half rise=1
let tend = tclose + 0.1u
delete all
stop when time > tend
resume
let close_us = (tclose - tstart)*1e6
echo "close_us = $&close_us"

* busy pulses of the one event
let busy_high = v(busy) gt half_dig
let samples = length(busy_high)
let busy_rises = busy_high[1,samples-1] gt busy_high[0,samples-2]
let pulses = mean(busy_rises)*length(busy_rises)
echo "busy_pulses = $&pulses"
.endc
.end
