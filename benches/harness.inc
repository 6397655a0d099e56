* channel in its bench surroundings
.param code=8 hold_on=0 compare_on=0 cstrip=10p tramp=1n from_zero=0
.param q1=10p tev=0.4u q0=0 tbl={tev-0.1u}
.param vcal=0 tcal=1 vcal2=0 tcal2=2
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

xchan avdd 0 dvdd ibias in cal_in csp_out aux_out trim0 trim1 trim2 trim3
+ hold_en cmp_en cmp_out busy channel

* the held nodes have no dc path but off devices, so the operating point needs shunts and a guess
.option rshunt=1e12
.nodeset v(xchan.xhold.held1)=0.8 v(xchan.xhold.held2)=0.8

* supplies and bias
vavdd avdd 0 pwl(0 {vdd*(1-from_zero)} {tramp} {vdd})
vdvdd dvdd 0 pwl(0 {vdd_dig*(1-from_zero)} {tramp} {vdd_dig})
* 10 uA with 1 Mohm in parallel, written as 10 V behind 1 Mohm: with the ideal current source
* ngspice stopped with a time step too small at ibias where ctrl's edges kick the gate line
vbias bias_src 0 10
rbias bias_src ibias 1meg

* strip with its signal and baseline triangles
rstrip in det 20
cstrip det 0 {cstrip}
iev 0 det pwl(0 0 {tev} 0 {tev+25n} {q1/25n} {tev+50n} 0)
ibl 0 det pwl(0 0 {tbl} 0 {tbl+25n} {q0/25n} {tbl+50n} 0)

* calibration pulser, at rest unless a bench gives it a step
vcal pulser 0 pwl(0 0 {tcal} 0 {tcal+25n} {vcal} {tcal2} {vcal} {tcal2+25n} {vcal+vcal2})
rcal pulser cal_in 50

* digital inputs at dvdd levels
vtrim0 trim0_src 0 {vdd_dig*b0}
vtrim1 trim1_src 0 {vdd_dig*b1}
vtrim2 trim2_src 0 {vdd_dig*b2}
vtrim3 trim3_src 0 {vdd_dig*b3}
vhold hold_src 0 {vdd_dig*hold_on}
vcmpen cmp_en_src 0 {vdd_dig*compare_on}
rtrim0 trim0_src trim0 100
rtrim1 trim1_src trim1 100
rtrim2 trim2_src trim2 100
rtrim3 trim3_src trim3 100
rhold hold_src hold_en 100
rcmpen cmp_en_src cmp_en 100

* loads
cload_csp csp_out 0 1p
cload_aux aux_out 0 1p
cload_cmp cmp_out 0 10f
cload_busy busy 0 10f

* event marker for the measurements
vevent event 0 pwl(0 0 {tev} 0 {tev+0.1n} 1)
