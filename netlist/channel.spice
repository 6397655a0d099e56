* fast-reset charge-sensitive channel

.subckt channel avdd avss dvdd ibias in cal_in csp_out aux_out trim0 trim1 trim2 trim3
+ hold_en cmp_en cmp_out busy

xbias avdd avss ibias ib_csp ib_sch ib_lpf ib_int ib_core ib_hold ib_ctrl bias

xcsp avdd avss ib_csp in in csp_out fb_on vcl rst slow aux_rst csp
xcal cal_in in calinj
xcore avss in csp_out lpf_end sum y1 vbn cg cgm cg0 cg1 cg2 cg3 core
xsinkbias avdd avss ib_core in sink_en slow t0 t1 t2 t3 y1 vbn cg cgm cg0 cg1 cg2 cg3 sink_bias

xschmitt avdd avss ib_sch csp_out rst slow vcl schmitt
xlpf avdd avss ib_lpf csp_out lpf_end arm lpf

xint avdd avss ib_int sum sum aux_out aux_rst integrator
xhold avdd avss ib_hold aux_out sample1 sample2 compare cmp hold

xctrl avdd avss dvdd ib_ctrl arm rst hold_en cmp_en trim0 trim1 trim2 trim3 cmp
+ sink_en fb_on aux_rst sample1 sample2 compare strobe t0 t1 t2 t3 cmp_out busy ctrl

.ends channel
