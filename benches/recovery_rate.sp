* recovery_rate: 20 pC 10 us after another 20 pC, return and flat-top against the first; then a pile-up
* pair, whose second reset must restart the strobe and SW_AUX timers
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param q1=20p tsecond={tev+10u}
isecond 0 det pwl(0 0 {tsecond} 0 {tsecond+25n} {q1/25n} {tsecond+50n} 0)
vsecond second 0 pwl(0 0 {tsecond} 0 {tsecond+0.1n} 1)
.param qpile=0 tpile=1
ipile 0 det pwl(0 0 {tpile} 0 {tpile+25n} {qpile/25n} {tpile+50n} 0)
.csparam half={vdd/2}
.csparam tbefore1={tev-2n}
.csparam tbefore2={tsecond-2n}
.csparam tstop={tsecond+5.1u}

.option method=gear reltol=1e-4
.control
save v(csp_out) v(aux_out) v(xchan.strobe) v(second) v(xchan.xcsp.fs) v(xchan.xcsp.x)
tran 2n $&tstop
* the far plate's distance from x at the operating point, where the keeper alone holds it
let far_plate_mv = 1e3*abs(v(xchan.xcsp.fs)[0] - v(xchan.xcsp.x)[0])
echo "far_plate_mv = $&far_plate_mv"
meas tran base1 find v(aux_out) at=tbefore1
meas tran strobe1 when v(xchan.strobe)=half rise=1
meas tran top1 find v(aux_out) at=strobe1
meas tran base2 find v(aux_out) at=tbefore2
meas tran strobe2 when v(xchan.strobe)=half rise=2
meas tran top2 find v(aux_out) at=strobe2
let ft_first = top1 - base1
let ft_second = top2 - base2
let rate_ft_pct = 100*abs(ft_second - ft_first)/ft_first
echo "ft_first_v = $&ft_first"
echo "ft_second_v = $&ft_second"
echo "rate_ft_pct = $&rate_ft_pct"
set wr_singlescale
set wr_vecnames
wrdata rate.txt v(csp_out) v(second)

* 10 pC, then 10 pC about 0.35 us after the first reset ends
alterparam q1 = 10p
alterparam tsecond = 1
alterparam qpile = 10p
alterparam tpile = 2.15u
reset
save v(aux_out) v(xchan.strobe) v(xchan.rst)
tran 2n 4.5u
meas tran tend2 when v(xchan.rst)=half fall=2
meas tran tstrobe when v(xchan.strobe)=half rise=1
meas tran vbase find v(aux_out) at=tbefore1
meas tran vtop find v(aux_out) at=tstrobe
let pile_strobe_us = 1e6*(tstrobe - tend2)
let pile_ft_v = vtop - vbase
echo "pile_strobe_us = $&pile_strobe_us"
echo "pile_ft_v = $&pile_ft_v"
.endc
.end
