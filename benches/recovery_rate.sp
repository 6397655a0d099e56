* recovery_rate: 20 pC 10 us after another 20 pC, return and flat-top against the first
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param q1=20p tsecond={tev+10u}
isecond 0 det pwl(0 0 {tsecond} 0 {tsecond+25n} {q1/25n} {tsecond+50n} 0)
vsecond second 0 pwl(0 0 {tsecond} 0 {tsecond+0.1n} 1)
.csparam half={vdd/2}
.csparam tbefore2={tsecond-2n}
.csparam tstop={tsecond+5.5u}

.option method=gear
.control
save v(csp_out) v(aux_out) v(xchan.strobe) v(second)
tran 2n $&tstop
meas tran base1 find v(aux_out) at=0.398u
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
.endc
.end
