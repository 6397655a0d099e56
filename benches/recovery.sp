* recovery: return of csp_out after a 20 pC event
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param q1=20p tev=0.4u
.csparam half={vdd/2}
.csparam tbase={tev-2n}
.csparam thold={tev+0.1u}
* 0.1 us past the return row's 5 us
.csparam tend={tev+5.1u}

.option method=gear reltol=1e-4
.control
save v(csp_out) v(event) v(xchan.rst) v(xchan.xcsp.fs) v(xchan.xcsp.x)
save v(in) v(xchan.xcsp.d1) v(avdd) v(xchan.xcsp.fco) v(xchan.xcsp.rsw) v(xchan.xcsp.swm) v(xchan.xcsp.gsw) v(xchan.xcsp.vmid) v(xchan.xcsp.fb_off) v(xchan.xcsp.st) v(xchan.y1) v(xchan.xsinkbias.vcas2) v(xchan.cg) v(xchan.xcore.x1)
tran 2n $&tend
* the far plate's distance from x at the operating point, where the keeper alone holds it
let far_plate_mv = 1e3*abs(v(xchan.xcsp.fs)[0] - v(xchan.xcsp.x)[0])
echo "far_plate_mv = $&far_plate_mv"

* input held by c_s from 100 ns after the event's start to the reset's end
meas tran in_rest find v(in) at=$&tbase
meas tran reset_end when v(xchan.rst)=half fall=1
meas tran in_high max v(in) from=$&thold to=reset_end
meas tran in_low min v(in) from=$&thold to=reset_end
let in_hold_mv = 1e3*max(in_high - in_rest, in_rest - in_low)
echo "in_hold_mv = $&in_hold_mv"
set wr_singlescale
set wr_vecnames
wrdata recovery.txt v(csp_out) v(event)
wrdata stress.txt v(in) v(xchan.xcsp.d1) v(avdd) v(xchan.xcsp.fco) v(xchan.xcsp.rsw) v(xchan.xcsp.swm) v(xchan.xcsp.gsw) v(xchan.xcsp.vmid) v(xchan.xcsp.fb_off) v(xchan.xcsp.st) v(xchan.y1) v(xchan.xsinkbias.vcas2) v(xchan.cg) v(xchan.xcore.x1)
* the input device, sw_f, the bypass across r_f and sink 1
echo "v(in) v(xchan.xcsp.d1)" >> stress_pairs.txt
echo "v(in) v(avdd)" >> stress_pairs.txt
echo "v(xchan.xcsp.d1) v(avdd)" >> stress_pairs.txt
echo "v(xchan.xcsp.rsw) v(xchan.xcsp.gsw)" >> stress_pairs.txt
echo "v(xchan.xcsp.rsw) v(xchan.xcsp.swm)" >> stress_pairs.txt
echo "v(xchan.xcsp.gsw) v(xchan.xcsp.swm)" >> stress_pairs.txt
echo "v(in) v(xchan.xcsp.gsw)" >> stress_pairs.txt
echo "v(in) v(xchan.xcsp.swm)" >> stress_pairs.txt
echo "v(xchan.xcsp.swm) v(xchan.xcsp.fb_off)" >> stress_pairs.txt
echo "v(xchan.xcsp.swm) v(xchan.xcsp.vmid)" >> stress_pairs.txt
echo "v(xchan.xcsp.rsw) v(xchan.xcsp.fco)" >> stress_pairs.txt
echo "v(xchan.xcsp.rsw) v(xchan.xcsp.st)" >> stress_pairs.txt
echo "v(xchan.xcsp.fco) v(xchan.xcsp.st)" >> stress_pairs.txt
echo "v(in) v(xchan.xsinkbias.vcas2)" >> stress_pairs.txt
echo "v(in) v(xchan.y1)" >> stress_pairs.txt
echo "v(xchan.xsinkbias.vcas2) v(xchan.y1)" >> stress_pairs.txt
echo "v(xchan.y1) v(xchan.cg)" >> stress_pairs.txt
echo "v(xchan.y1) v(xchan.xcore.x1)" >> stress_pairs.txt

.endc
.end
