* recovery_40p: return of csp_out after a 20 pC event on a 40 pF strip
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param q1=20p cstrip=40p tev=0.4u
.csparam tend={tev+5.1u}

.option method=gear reltol=1e-4
.control
save v(csp_out) v(event) v(xchan.xcsp.fs) v(xchan.xcsp.x)
* the run ends 0.1 us past the return row's 5 us
tran 2n $&tend
* the far plate's distance from x at the operating point, where the keeper alone holds it
let far_plate_mv = 1e3*abs(v(xchan.xcsp.fs)[0] - v(xchan.xcsp.x)[0])
echo "far_plate_mv = $&far_plate_mv"
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(csp_out) v(event)
.endc
.end
