reset sinks of the drawn core: i_res2/i_res1 at every trim code, and at the slow end

.param vcas=1.0 vcas2=1.9
.csparam cascode={vcas}

* sink gate from a replica of sink 1 with its cascode, as in sink_bias
vdd avdd 0 {vdd}
iref avdd vbn 10u
xmrc vbn cas xr 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
xmr xr vbn 0 0 sg13_hv_nmos w=28u l=3u ng=4 m=1
vcas cas 0 {vcas}

* cascode gates: main and minor on, trim bits set per code
vcg cg 0 {vcas}
vcgm cgm 0 {vcas}
vcg0 cg0 0 0
vcg1 cg1 0 0
vcg2 cg2 0 0
vcg3 cg3 0 0

* second cascode of sink 1, which sink_bias holds outside the core
vcas2 vcas2 0 {vcas2}
xm1k in vcas2 y1 y1 sg13_hv_nmos w=5u l=0.5u ng=1 m=1

* working levels of the csp input, the summing node and the capacitor plates
vin in 0 2.2
vsum sum 0 0.7
vcsp csp_out 0 2.7
vlpf lpf_end 0 2.7

xdut 0 in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core

.control
let ratios = vector(16)
set best = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let level0 = cascode * (value - 2 * floor(value / 2))
  let level1 = cascode * (floor(value / 2) - 2 * floor(value / 4))
  let level2 = cascode * (floor(value / 4) - 2 * floor(value / 8))
  let level3 = cascode * floor(value / 8)
  alter vcg0 dc = $&level0
  alter vcg1 dc = $&level1
  alter vcg2 dc = $&level2
  alter vcg3 dc = $&level3
  op
  let ratio = i(vsum) / i(vin)
  let ratios[$code] = ratio
  let error_pct = 100 * abs(ratio - 1)
  echo "ratio_c$code = $&ratio"
  if $code = 0
    let ires1_ua = -1e6 * i(vin)
    echo "ires1_ua = $&ires1_ua"
  end
  if error_pct < $best
    set best = "$&error_pct"
    set best_code = $code
  end
end

* bit weights and the spread of the sixteen steps
let weight0_pct = 100 * (ratios[1] - ratios[0])
let weight1_pct = 100 * (ratios[2] - ratios[0])
let weight2_pct = 100 * (ratios[4] - ratios[0])
let weight3_pct = 100 * (ratios[8] - ratios[0])
echo "weight0_pct = $&weight0_pct"
echo "weight1_pct = $&weight1_pct"
echo "weight2_pct = $&weight2_pct"
echo "weight3_pct = $&weight3_pct"
let step_min_pct = 1e9
let step_max_pct = -1e9
let code = 0
while code < 15
  let step = 100 * (ratios[code + 1] - ratios[code])
  let step_min_pct = min(step_min_pct, step)
  let step_max_pct = max(step_max_pct, step)
  let code = code + 1
end
let step_pct = 100 * (ratios[15] - ratios[0]) / 15
echo "step_pct = $&step_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "trimmed_code = $best_code"
echo "trimmed_error_pct = $best"

* slow end: main cascodes and trim off, minor pair on
alter vcg dc = 0
alter vcg0 dc = 0
alter vcg1 dc = 0
alter vcg2 dc = 0
alter vcg3 dc = 0
op
let slow_ratio = i(vsum) / i(vin)
let slow_ires1_ua = -1e6 * i(vin)
echo "slow_ratio = $&slow_ratio"
echo "slow_ires1_ua = $&slow_ires1_ua"
.endc
.end
