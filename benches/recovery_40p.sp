* recovery_40p: return of csp_out after a 20 pC event on a 40 pF strip
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param q1=20p cstrip=40p

.option method=gear
.control
save v(csp_out) v(event)
tran 2n 5.9u
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(csp_out) v(event)
.endc
.end
