* calibration: the calibration charge through cal_in on a 40 pF strip, then 2 pC from the strip,
* then the calibration's 1 V baseline step, which times out
.include $ROOT/netlist/channel.spice
.include $ROOT/benches/harness.inc
.param cstrip=40p hold_on=1 tcal=0.15u vcal=2 q1=2p tev=2.1u tcal2=4.05u vcal2=1
.csparam half={vdd/2}
.csparam half_dig={vdd_dig/2}
.csparam tcal_start={tcal}
.csparam tstrip={tev}
.csparam tlast={tcal2}
.csparam tend={tcal2+0.15u}
.csparam qstrip={q1}

.option method=gear reltol=1e-4
.control
save v(aux_out) v(busy) v(xchan.arm) v(xchan.rst) v(xchan.aux_rst) v(xchan.strobe) i(vcal)
save v(xchan.xcsp.fs) v(xchan.xcsp.x)
tran 2n $&tend
* the far plate's distance from x at the operating point, where the keeper alone holds it
let far_plate_mv = 1e3*abs(v(xchan.xcsp.fs)[0] - v(xchan.xcsp.x)[0])
echo "far_plate_mv = $&far_plate_mv"

* charge through the calibration capacitor, settled 1 us after its step
let tcal_base = tcal_start - 2n
let tcal_charged = tcal_start + 1u
meas tran qcal_in integ i(vcal) from=tcal_base to=tcal_charged
let qcal_pc = -1e12*qcal_in
echo "qcal_pc = $&qcal_pc"

* calibration step: reset after the arm, flat-top at the read strobe
meas tran arm_cal when v(xchan.arm)=half rise=1
meas tran rst_cal when v(xchan.rst)=half rise=1
meas tran strobe_cal when v(xchan.strobe)=half rise=1
meas tran base_cal find v(aux_out) at=tcal_base
meas tran top_cal find v(aux_out) at=strobe_cal
let cal_reset_ns = 1e9*(rst_cal - arm_cal)
let ft_cal_mv = 1e3*(top_cal - base_cal)
echo "cal_reset_ns = $&cal_reset_ns"
echo "ft_cal_mv = $&ft_cal_mv"

* 2 pC from the strip
let tstrip_base = tstrip - 2n
meas tran arm_strip when v(xchan.arm)=half rise=1 td=tstrip_base
meas tran rst_strip when v(xchan.rst)=half rise=1 td=tstrip_base
meas tran strobe_strip when v(xchan.strobe)=half rise=1 td=tstrip_base
meas tran base_strip find v(aux_out) at=tstrip_base
meas tran top_strip find v(aux_out) at=strobe_strip
let strip_reset_ns = 1e9*(rst_strip - arm_strip)
let ft_strip_mv = 1e3*(top_strip - base_strip)
echo "strip_reset_ns = $&strip_reset_ns"
echo "ft_strip_mv = $&ft_strip_mv"

* the calibration's flat-top against its charge on the strip event's slope
let slope_mv_per_pc = ft_strip_mv/(1e12*qstrip)
let cal_error_pct = 100*abs(ft_cal_mv/(qcal_pc*slope_mv_per_pc) - 1)
echo "slope_mv_per_pc = $&slope_mv_per_pc"
echo "cal_error_pct = $&cal_error_pct"

* the baseline step arms without a reset, so SW_AUX closes at the time-out
let tlast_base = tlast - 2n
meas tran arm_last when v(xchan.arm)=half rise=1 td=tlast_base
meas tran close_last when v(xchan.aux_rst)=half rise=1 td=tlast_base
let timeout_ns = 1e9*(close_last - arm_last)
let cal_margin_ns = timeout_ns - cal_reset_ns
let strip_margin_ns = timeout_ns - strip_reset_ns
echo "timeout_ns = $&timeout_ns"
echo "cal_margin_ns = $&cal_margin_ns"
echo "strip_margin_ns = $&strip_margin_ns"

* busy pulses and resets of each of the three
let busy_high = v(busy) gt half_dig
let rst_high = v(xchan.rst) gt half
let samples = length(busy_high)
let busy_rises = busy_high[1,samples-1] gt busy_high[0,samples-2]
let rst_rises = rst_high[1,samples-1] gt rst_high[0,samples-2]
let later = time[1,samples-1]
let in_cal = later lt tstrip_base
let in_strip = (later ge tstrip_base)*(later lt tlast_base)
let in_last = later ge tlast_base
let cal_busy_pulses = mean(busy_rises*in_cal)*length(busy_rises*in_cal)
let strip_busy_pulses = mean(busy_rises*in_strip)*length(busy_rises*in_strip)
let last_busy_pulses = mean(busy_rises*in_last)*length(busy_rises*in_last)
let last_resets = mean(rst_rises*in_last)*length(rst_rises*in_last)
echo "cal_busy_pulses = $&cal_busy_pulses"
echo "strip_busy_pulses = $&strip_busy_pulses"
echo "last_busy_pulses = $&last_busy_pulses"
echo "last_resets = $&last_resets"
.endc
.end
