integrator loop gain and open-loop gain

vdd avdd 0 {vdd}
ibint ibint 0 10u
iblpf iblpf 0 10u
ibcore ibcore 0 10u
vrst aux_rst 0 0

* loop broken between sum and amp_in, double injection
vprobe amp_in sum dc 0 ac 1
iinj 0 sum dc 0 ac 0
xdut avdd 0 ibint amp_in sum aux_out aux_rst integrator

* a dc path across c_aux holds the operating point with sw_aux open
rhold aux_out sum 10g

* c_lpf from the core with its sinks off, driven from the chain
vcsp csp_out 0 {vdd-0.3}
vin in 0 2.2
xcore 0 in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core
xsinkbias avdd 0 ibcore in 0 0 0 0 0 0 y1 vbn cg cgm cg0 cg1 cg2 cg3 sink_bias
xlpf avdd 0 iblpf csp_out lpf_end arm lpf

* output load, 1 pF and a hold capacitor behind a closed switch
cload aux_out 0 1p
xsw aux_out avdd hold 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xhold hold 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* open-loop copy for the gain sweep
ibamp ibamp 0 10u
vamp amp_open 0 0.7
vsumo sum_open 0 0.7
xamp avdd 0 ibamp amp_open sum_open aux_open 0 integrator
cloado aux_open 0 1p

.control
save all
op
let supply = v(avdd)
set high = "$&supply"

* loop gain with sw_aux open (ac1, ac2), then closed (ac3, ac4)
alter @vprobe[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 10g
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g

alter vrst dc = $high
alter @vprobe[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1k 10g
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g

let tv_open = -ac1.v(sum) / ac1.v(amp_in)
let ti_open = (1 + ac2.i(vprobe)) / (-ac2.i(vprobe))
let tv_closed = -ac3.v(sum) / ac3.v(amp_in)
let ti_closed = (1 + ac4.i(vprobe)) / (-ac4.i(vprobe))
let loop_open = (tv_open * ti_open - 1) / (tv_open + ti_open + 2)
let loop_closed = (tv_closed * ti_closed - 1) / (tv_closed + ti_closed + 2)
let mag_open = db(loop_open)
let mag_closed = db(loop_closed)
let phase_open = 180 / pi * cph(loop_open)
let phase_closed = 180 / pi * cph(loop_closed)
meas ac f_open when mag_open=0 fall=1
meas ac f_closed when mag_closed=0 fall=1
meas ac p_open find phase_open at=f_open
meas ac p_closed find phase_closed at=f_closed
meas ac dc_open find mag_open at=1k
meas ac dc_closed find mag_closed at=1k
let pm_open_deg = 180 + p_open
let pm_closed_deg = 180 + p_closed
let pm_deg = min(pm_open_deg, pm_closed_deg)
let f_open_mhz = f_open / 1e6
let f_closed_mhz = f_closed / 1e6
echo "pm_open_deg = $&pm_open_deg"
echo "pm_closed_deg = $&pm_closed_deg"
echo "pm_deg = $&pm_deg"
echo "f_open_mhz = $&f_open_mhz"
echo "f_closed_mhz = $&f_closed_mhz"
alter vrst dc = 0

* open-loop gain over the output swing, coarse sweep to find the window, then a fine one
op
let centre = v(xamp.vaux0)
let low = centre - 0.02
let high = centre + 0.02
dc vamp $&low $&high 10u
meas dc vmid when v(aux_open)=1.6
let low = vmid - 1m
let high = vmid + 1m
dc vamp $&low $&high 0.5u
let gain = abs(deriv(v(aux_open)))
let out = v(aux_open)
let worst = 1e12
let inside = 0
let index = 0
while index < length(out)
  if out[index] >= 0.7 and out[index] <= 2.5
    let inside = inside + 1
    if gain[index] < worst
      let worst = gain[index]
    end
  end
  let index = index + 1
end

* a window that misses part of the swing gives no figure
let last = length(out) - 1
if inside < 20 or out[0] < 2.5 or out[last] > 0.7
  let worst = 0
end
let gain_db_min = db(worst)
echo "gain_db_min = $&gain_db_min"
.endc
.end
