* three strips side by side, each on its own channel in its bench surroundings
.param code=8 cstrip=10p tev=0.4u q_left=0 q_mid=0 q_right=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* bias, calibration input at rest, digital inputs and loads of one channel
.subckt channel_surroundings dvdd ibias cal_in trim0 trim1 trim2 trim3 hold_en cmp_en
+ csp_out aux_out cmp_out busy
* 10 uA with 1 Mohm in parallel, written as 10 V behind 1 Mohm: with the ideal current source
* ngspice stopped with a time step too small at ibias where ctrl's edges kick the gate line
vbias bias_src 0 10
rbias bias_src ibias 1meg
vcal pulser 0 0
rcal pulser cal_in 50
vtrim0 trim0_src 0 {vdd_dig*b0}
vtrim1 trim1_src 0 {vdd_dig*b1}
vtrim2 trim2_src 0 {vdd_dig*b2}
vtrim3 trim3_src 0 {vdd_dig*b3}
vlow low 0 0
rtrim0 trim0_src trim0 100
rtrim1 trim1_src trim1 100
rtrim2 trim2_src trim2 100
rtrim3 trim3_src trim3 100
rhold low hold_en 100
rcmpen low cmp_en 100
cload_csp csp_out 0 1p
cload_aux aux_out 0 1p
cload_cmp cmp_out 0 10f
cload_busy busy 0 10f
.ends channel_surroundings

xleft avdd 0 dvdd ibias_left in_left cal_left csp_out_left aux_out_left
+ trim0_left trim1_left trim2_left trim3_left hold_left cmp_en_left cmp_out_left busy_left channel
xmid avdd 0 dvdd ibias_mid in_mid cal_mid csp_out_mid aux_out_mid
+ trim0_mid trim1_mid trim2_mid trim3_mid hold_mid cmp_en_mid cmp_out_mid busy_mid channel
xright avdd 0 dvdd ibias_right in_right cal_right csp_out_right aux_out_right
+ trim0_right trim1_right trim2_right trim3_right hold_right cmp_en_right cmp_out_right busy_right channel

xsurr_left dvdd ibias_left cal_left trim0_left trim1_left trim2_left trim3_left hold_left cmp_en_left
+ csp_out_left aux_out_left cmp_out_left busy_left channel_surroundings
xsurr_mid dvdd ibias_mid cal_mid trim0_mid trim1_mid trim2_mid trim3_mid hold_mid cmp_en_mid
+ csp_out_mid aux_out_mid cmp_out_mid busy_mid channel_surroundings
xsurr_right dvdd ibias_right cal_right trim0_right trim1_right trim2_right trim3_right hold_right cmp_en_right
+ csp_out_right aux_out_right cmp_out_right busy_right channel_surroundings

* the held nodes have no dc path but off devices, so the operating point needs shunts and a guess
.option rshunt=1e12
.nodeset v(xleft.xhold.held1)=0.8 v(xleft.xhold.held2)=0.8
.nodeset v(xmid.xhold.held1)=0.8 v(xmid.xhold.held2)=0.8
.nodeset v(xright.xhold.held1)=0.8 v(xright.xhold.held2)=0.8

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_dig}

* strips: 0.4 C to each neighbour or to ground beyond the outer strips, 0.2 C to the backplane
rstrip_left in_left det_left 20
rstrip_mid in_mid det_mid 20
rstrip_right in_right det_right 20
cedge_left det_left 0 {0.4*cstrip}
cgap_left det_left det_mid {0.4*cstrip}
cgap_right det_mid det_right {0.4*cstrip}
cedge_right det_right 0 {0.4*cstrip}
cback_left det_left 0 {0.2*cstrip}
cback_mid det_mid 0 {0.2*cstrip}
cback_right det_right 0 {0.2*cstrip}

* signal triangles, all at the same instant
ileft 0 det_left pwl(0 0 {tev} 0 {tev+25n} {q_left/25n} {tev+50n} 0)
imid 0 det_mid pwl(0 0 {tev} 0 {tev+25n} {q_mid/25n} {tev+50n} 0)
iright 0 det_right pwl(0 0 {tev} 0 {tev+25n} {q_right/25n} {tev+50n} 0)
