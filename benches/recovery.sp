* recovery: return of csp_out after a 20 pC event, then a pile-up pair
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param q1=20p qpile=0 tpile=1
ipile 0 det pwl(0 0 {tpile} 0 {tpile+25n} {qpile/25n} {tpile+50n} 0)
.csparam half={vdd/2}

.option method=gear
.control
save v(csp_out) v(event) v(xchan.rst) v(xchan.strobe) v(aux_out) v(busy)
save v(in) v(xchan.xcsp.d1) v(avdd) v(xchan.xcsp.fco) v(xchan.xcsp.rsw) v(xchan.xcsp.swm) v(xchan.xcsp.gsw) v(xchan.xcsp.vmid) v(xchan.xcsp.fb_off) v(xchan.xcsp.st) v(xchan.y1) v(xchan.xsinkbias.vcas2) v(xchan.cg) v(xchan.xcore.x1)
tran 2n 5.9u

* input held by c_s from 100 ns after the event's start to the reset's end
meas tran in_rest find v(in) at=0.398u
meas tran reset_end when v(xchan.rst)=half fall=1
meas tran in_high max v(in) from=0.5u to=reset_end
meas tran in_low min v(in) from=0.5u to=reset_end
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


* second event about 0.35 us after the first reset ends
alterparam q1 = 10p
alterparam qpile = 10p
alterparam tpile = 2.15u
reset
tran 2n 4.5u
unlet tend2 tstrobe vbase vtop
meas tran tend2 when v(xchan.rst)=half fall=2
meas tran tstrobe when v(xchan.strobe)=half rise=1
meas tran vbase find v(aux_out) at=0.398u
meas tran vtop find v(aux_out) at=tstrobe
let pile_strobe_us = 1e6*(tstrobe - tend2)
let pile_ft_v = vtop - vbase
echo "pile_strobe_us = $&pile_strobe_us"
echo "pile_ft_v = $&pile_ft_v"
.endc
.end
