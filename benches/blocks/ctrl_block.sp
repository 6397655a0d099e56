ctrl block: timers, reset drive, sample and compare sequence, level shifters
.param tarm1=0.5u tarm2=2.0u trst2=2.03u tend2=2.23u tarm3=5.0u trst3=5.02u tend3=5.22u trst4=5.52u tend4=5.72u

vdd avdd 0 {vdd}
vdig dvdd 0 {vdd_dig}
vhalf half 0 {vdd/2}
vdhalf dhalf 0 {vdd_dig/2}
iib ib 0 10u

* analog-side inputs
varm arm 0 pwl(0 0 {tarm1} 0 {tarm1+1n} {vdd} {tarm1+40n} {vdd} {tarm1+41n} 0
+ {tarm2} 0 {tarm2+1n} {vdd} {tarm2+0.3u} {vdd} {tarm2+0.3u+1n} 0
+ {tarm3} 0 {tarm3+1n} {vdd} {tarm3+0.3u} {vdd} {tarm3+0.3u+1n} 0)
vrst rst 0 pwl(0 0 {trst2} 0 {trst2+1n} {vdd} {tend2} {vdd} {tend2+1n} 0
+ {trst3} 0 {trst3+1n} {vdd} {tend3} {vdd} {tend3+1n} 0
+ {trst4} 0 {trst4+1n} {vdd} {tend4} {vdd} {tend4+1n} 0)
vcmp cmp 0 pwl(0 0 1.0u 0 1.001u {vdd})

* digital inputs through 100 ohm
vhold hold_src 0 pwl(0 0 1.5u 0 1.501u {vdd_dig} 7.0u {vdd_dig} 7.001u 0)
rhold hold_src hold_en 100
vcen cen_src 0 pwl(0 0 4.0u 0 4.001u {vdd_dig})
rcen cen_src cmp_en 100
vtr0 tr0_src 0 pwl(0 {vdd_dig} 1.0u {vdd_dig} 1.001u 0)
rtr0 tr0_src trim0 100
vtr1 tr1_src 0 pwl(0 0 1.0u 0 1.001u {vdd_dig})
rtr1 tr1_src trim1 100
vtr2 tr2_src 0 pwl(0 {vdd_dig} 1.0u {vdd_dig} 1.001u 0)
rtr2 tr2_src trim2 100
vtr3 tr3_src 0 pwl(0 0 1.0u 0 1.001u {vdd_dig})
rtr3 tr3_src trim3 100

xdut avdd 0 dvdd ib arm rst hold_en cmp_en trim0 trim1 trim2 trim3 cmp sink_en fb_on aux_rst sample1 sample2
+ compare strobe t0 t1 t2 t3 cmp_out busy ctrl

* next-stage loads
csink sink_en 0 30f
cfb fb_on 0 20f
caux aux_rst 0 20f
cs1 sample1 0 10f
cs2 sample2 0 10f
ccmp compare 0 20f
cstr strobe 0 10f
ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ccout cmp_out 0 10f
cbusy busy 0 10f

* the latches have no dc path but off devices, as in the channel harness
.option rshunt=1e12

.control
option method=gear
save arm rst half dhalf sink_en fb_on aux_rst sample1 sample2 compare strobe t0 t1 t2 t3 cmp_out busy
+ i(vdd) i(vdig)
tran 0.1n 7.5u 0 2n
set failed = 0

* a failed measure leaves its -99 in place

* time-out without a reset
let arm1 = -99
let open1 = -99
meas tran arm1 when v(arm)=v(half) rise=1
meas tran open1 when v(aux_rst)=v(half) rise=1 td=0.45u
let timeout_ns = 1e9*(open1 - arm1)

* reset drive, both edges
let rst_up = -99
let rst_down = -99
let sink_up = -99
let sink_down = -99
let fb_down = -99
let fb_up = -99
meas tran rst_up when v(rst)=v(half) rise=1
meas tran rst_down when v(rst)=v(half) fall=1
meas tran sink_up when v(sink_en)=v(half) rise=1
meas tran sink_down when v(sink_en)=v(half) fall=1
meas tran fb_down when v(fb_on)=v(half) fall=1
meas tran fb_up when v(fb_on)=v(half) rise=1
let sink_delay_ns = 1e9*(sink_up - rst_up)
if 1e9*(sink_down - rst_down) gt sink_delay_ns
  let sink_delay_ns = 1e9*(sink_down - rst_down)
end
let fb_delay_ns = 1e9*(fb_down - rst_up)
if 1e9*(fb_up - rst_down) gt fb_delay_ns
  let fb_delay_ns = 1e9*(fb_up - rst_down)
end

* strobe and close after one reset
let strobe1 = -99
let strobe1_end = -99
let close1 = -99
meas tran strobe1 when v(strobe)=v(half) rise=1 td=2.0u
meas tran strobe1_end when v(strobe)=v(half) fall=1 td=2.0u
meas tran close1 when v(aux_rst)=v(half) rise=1 td=2.0u
let strobe_us = 1e6*(strobe1 - rst_down)
let close_us = 1e6*(close1 - rst_down)
let strobe_ns = 1e9*(strobe1_end - strobe1)

* pile-up, second reset 0.3 us after the first ends
let rst4_down = -99
let strobe2 = -99
let close2 = -99
let compare2 = -99
let compare2_end = -99
let strobe2_end = -99
meas tran rst4_down when v(rst)=v(half) fall=3
meas tran strobe2 when v(strobe)=v(half) rise=1 td=5.0u
meas tran strobe2_end when v(strobe)=v(half) fall=1 td=5.0u
meas tran close2 when v(aux_rst)=v(half) rise=1 td=5.0u
meas tran compare2 when v(compare)=v(half) rise=1
meas tran compare2_end when v(compare)=v(half) fall=1
let strobe2_us = 1e6*(strobe2 - rst4_down)
let close2_us = 1e6*(close2 - rst4_down)
let compare_gap_ns = 1e9*(compare2 - strobe2_end)
let compare_ns = 1e9*(compare2_end - compare2)

* sample sequence
let sample1_down = -99
let sample2_down = -99
let sample1_at6 = -99
let sample1_at7 = -99
meas tran sample1_down when v(sample1)=v(half) fall=1 td=1.6u
meas tran sample2_down when v(sample2)=v(half) fall=1 td=4.1u
meas tran sample1_at6 find v(sample1) at=6.9u
meas tran sample1_at7 find v(sample1) at=7.4u
let sequence_ok = 1
if abs(sample1_down - strobe1) gt 10n or abs(sample2_down - strobe2) gt 10n
  let sequence_ok = 0
end
if sample1_at6 gt 0.1 or sample1_at7 gt 0.1
  let sequence_ok = 0
end
if compare_gap_ns lt 0 or compare_ns lt 5
  let sequence_ok = 0
end

* level shifters at 0.9 and 3.5 us
let shift_ok = 1
foreach point 0.9u 3.5u
  let v_t0 = -99
  let v_t1 = -99
  let v_t2 = -99
  let v_t3 = -99
  let v_cmp_out = -99
  meas tran v_t0 find v(t0) at=$point
  meas tran v_t1 find v(t1) at=$point
  meas tran v_t2 find v(t2) at=$point
  meas tran v_t3 find v(t3) at=$point
  meas tran v_cmp_out find v(cmp_out) at=$point
  let high = v(half)[0]*1.8
  let dhigh = v(dhalf)[0]*1.8
  let low = v(half)[0]*0.2
  let dlow = v(dhalf)[0]*0.2
  if $point lt 1u
    if v_t0 lt high or v_t1 gt low or v_t2 lt high or v_t3 gt low or v_cmp_out gt dlow
      let shift_ok = 0
    end
  else
    if v_t0 gt low or v_t1 lt high or v_t2 gt low or v_t3 lt high or v_cmp_out lt dhigh
      let shift_ok = 0
    end
  end
  if v_t0 lt -9 or v_cmp_out lt -9
    set failed = 1
  end
end
let busy_in = -99
let busy_out = -99
meas tran busy_in find v(busy) at=3.0u
meas tran busy_out find v(busy) at=4.5u
if busy_in lt v(dhalf)[0]*1.8 or busy_out gt v(dhalf)[0]*0.2
  let shift_ok = 0
end

* idle supply current
let idle_avdd = -99
let idle_dvdd = -99
meas tran idle_avdd avg i(vdd) from=4.0u to=4.9u
meas tran idle_dvdd avg i(vdig) from=4.0u to=4.9u
let idle_ua = -1e6*idle_avdd
let idle_dvdd_ua = -1e6*idle_dvdd

foreach name arm1 open1 rst_up rst_down sink_up sink_down fb_down fb_up strobe1 strobe1_end close1 rst4_down strobe2 strobe2_end close2 compare2 compare2_end sample1_down sample2_down sample1_at6 sample1_at7 busy_in busy_out idle_avdd idle_dvdd
  if $name lt -9
    echo "ctrl_block: measure $name failed"
    set failed = 1
  end
end
if $failed = 0
  echo "timeout_ns = $&timeout_ns"
  echo "sink_delay_ns = $&sink_delay_ns"
  echo "fb_delay_ns = $&fb_delay_ns"
  echo "strobe_us = $&strobe_us"
  echo "close_us = $&close_us"
  echo "strobe_ns = $&strobe_ns"
  echo "strobe2_us = $&strobe2_us"
  echo "close2_us = $&close2_us"
  echo "compare_gap_ns = $&compare_gap_ns"
  echo "compare_ns = $&compare_ns"
  echo "sequence_ok = $&sequence_ok"
  echo "shift_ok = $&shift_ok"
  echo "idle_ua = $&idle_ua"
  echo "idle_dvdd_ua = $&idle_dvdd_ua"
end
.endc
.end
