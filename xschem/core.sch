v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1700 620 0 1 {name=p1 lab=avss}
C {iopin.sym} -100 -60 0 1 {name=p2 lab=in}
C {ipin.sym} -100 60 0 0 {name=p3 lab=csp_out}
C {ipin.sym} 560 60 0 0 {name=p4 lab=lpf_end}
C {iopin.sym} 1700 -60 0 1 {name=p5 lab=sum}
C {iopin.sym} 360 200 0 1 {name=p7 lab=y1}
C {ipin.sym} -100 600 0 0 {name=p6 lab=vbn}
C {ipin.sym} -100 380 0 0 {name=p8 lab=cg}
C {ipin.sym} -100 250 0 0 {name=p9 lab=cgm}
C {ipin.sym} -100 680 0 0 {name=p10 lab=cg0}
C {ipin.sym} -100 710 0 0 {name=p11 lab=cg1}
C {ipin.sym} -100 740 0 0 {name=p12 lab=cg2}
C {ipin.sym} -100 770 0 0 {name=p13 lab=cg3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 0 -30 0 -60 {lab=in}
N 0 30 0 60 {lab=csp_out}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=CF2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 140 -30 140 -60 {lab=in}
N 140 30 140 60 {lab=csp_out}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=CF3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 280 -30 280 -60 {lab=in}
N 280 30 280 60 {lab=csp_out}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CF4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 420 -30 420 -60 {lab=in}
N 420 30 420 60 {lab=csp_out}
T {c_f, four units of 0.25 pf} 0 75 0 0 0.2 0.2 {}
N -100 -60 0 -60 {lab=in}
N 0 -60 140 -60 {lab=in}
N 140 -60 280 -60 {lab=in}
N 280 -60 420 -60 {lab=in}
N -100 60 0 60 {lab=csp_out}
N 0 60 140 60 {lab=csp_out}
N 140 60 280 60 {lab=csp_out}
N 280 60 420 60 {lab=csp_out}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CL1 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 640 -30 640 -60 {lab=sum}
N 640 30 640 60 {lab=lpf_end}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CL2 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 780 -30 780 -60 {lab=sum}
N 780 30 780 60 {lab=lpf_end}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CL3 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 920 -30 920 -60 {lab=sum}
N 920 30 920 60 {lab=lpf_end}
C {sg13g2_pr/cap_cmim.sym} 1060 0 0 0 {name=CL4 model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
N 1060 -30 1060 -60 {lab=sum}
N 1060 30 1060 60 {lab=lpf_end}
T {c_lpf, four units matched to c_f} 640 75 0 0 0.2 0.2 {}
N 640 -60 780 -60 {lab=sum}
N 780 -60 920 -60 {lab=sum}
N 920 -60 1060 -60 {lab=sum}
N 1060 -60 1640 -60 {lab=sum}
N 1640 -60 1700 -60 {lab=sum}
N 560 60 640 60 {lab=lpf_end}
N 640 60 780 60 {lab=lpf_end}
N 780 60 920 60 {lab=lpf_end}
N 920 60 1060 60 {lab=lpf_end}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M1S l=3u w=25.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 1 main, nine tenths} 25 562 0 0 0.2 0.2 {}
T {of 28 um, 10 ua with m1sm} 25 582 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 520 0 1 {name=l1 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=M1C l=0.5u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switching cascode, short} 25 422 0 0 0.2 0.2 {}
T {for a small charge} 25 442 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 380 0 1 {name=l2 sig_type=std_logic lab=avss}
N 20 550 20 620 {lab=avss}
N 20 490 20 410 {lab=x1}
C {lab_wire.sym} 20 470 0 0 {name=l3 sig_type=std_logic lab=x1}
N -20 520 -20 600 {lab=vbn}
N -20 380 -100 380 {lab=cg}
N 20 350 20 200 {lab=y1}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 520 0 0 {name=M1SM l=3u w=2.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 1 minor, a tenth,} 245 562 0 0 0.2 0.2 {}
T {on to the reset's end} 245 582 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 520 0 1 {name=l4 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 380 0 0 {name=M1CM l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, near the current} 245 422 0 0 0.2 0.2 {}
T {density of m1c} 245 442 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 380 0 1 {name=l5 sig_type=std_logic lab=avss}
N 240 550 240 620 {lab=avss}
N 240 490 240 410 {lab=x1m}
C {lab_wire.sym} 240 470 0 0 {name=l6 sig_type=std_logic lab=x1m}
N 200 520 200 600 {lab=vbn}
C {lab_pin.sym} 200 380 0 0 {name=l7 sig_type=std_logic lab=cgm}
N 240 350 240 200 {lab=y1}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 520 0 0 {name=M2SM l=3u w=2.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 2 minor, equal to} 465 562 0 0 0.2 0.2 {}
T {m1sm for the slow ratio} 465 582 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 520 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 380 0 0 {name=M2CM l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, the current} 465 422 0 0 0.2 0.2 {}
T {density of m2c} 465 442 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 380 0 1 {name=l9 sig_type=std_logic lab=avss}
N 460 550 460 620 {lab=avss}
N 460 490 460 410 {lab=x2m}
C {lab_wire.sym} 460 470 0 0 {name=l10 sig_type=std_logic lab=x2m}
N 420 520 420 600 {lab=vbn}
C {lab_pin.sym} 420 380 0 0 {name=l11 sig_type=std_logic lab=cgm}
N 460 350 460 320 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 520 0 0 {name=M2S l=3u w=21.36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 2 main, centres the} 685 562 0 0 0.2 0.2 {}
T {q0 null in the trim range} 685 582 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 520 0 1 {name=l12 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 380 0 0 {name=M2C l=1u w=8.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, nine tenths} 685 422 0 0 0.2 0.2 {}
T {of 9.25 um} 685 442 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 380 0 1 {name=l13 sig_type=std_logic lab=avss}
N 680 550 680 620 {lab=avss}
N 680 490 680 410 {lab=x2}
C {lab_wire.sym} 680 470 0 0 {name=l14 sig_type=std_logic lab=x2}
N 640 520 640 600 {lab=vbn}
C {lab_pin.sym} 640 380 0 0 {name=l15 sig_type=std_logic lab=cg}
N 680 350 680 320 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 520 0 0 {name=M2S0 l=5u w=0.465u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim 1%} 905 562 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 520 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 380 0 0 {name=M2C0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim cascode, small} 905 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 380 0 1 {name=l17 sig_type=std_logic lab=avss}
N 900 550 900 620 {lab=avss}
N 900 490 900 410 {lab=x20}
C {lab_wire.sym} 900 470 0 0 {name=l18 sig_type=std_logic lab=x20}
N 860 520 860 600 {lab=vbn}
C {lab_pin.sym} 860 380 0 0 {name=l19 sig_type=std_logic lab=cg0}
N 900 350 900 320 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 520 0 0 {name=M2S1 l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim 2%} 1125 562 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 520 0 1 {name=l20 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 380 0 0 {name=M2C1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim cascode, small} 1125 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 380 0 1 {name=l21 sig_type=std_logic lab=avss}
N 1120 550 1120 620 {lab=avss}
N 1120 490 1120 410 {lab=x21}
C {lab_wire.sym} 1120 470 0 0 {name=l22 sig_type=std_logic lab=x21}
N 1080 520 1080 600 {lab=vbn}
C {lab_pin.sym} 1080 380 0 0 {name=l23 sig_type=std_logic lab=cg1}
N 1120 350 1120 320 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 520 0 0 {name=M2S2 l=5u w=1.81u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim 4%} 1345 562 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 520 0 1 {name=l24 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 380 0 0 {name=M2C2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim cascode, small} 1345 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 380 0 1 {name=l25 sig_type=std_logic lab=avss}
N 1340 550 1340 620 {lab=avss}
N 1340 490 1340 410 {lab=x22}
C {lab_wire.sym} 1340 470 0 0 {name=l26 sig_type=std_logic lab=x22}
N 1300 520 1300 600 {lab=vbn}
C {lab_pin.sym} 1300 380 0 0 {name=l27 sig_type=std_logic lab=cg2}
N 1340 350 1340 320 {lab=sum}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 520 0 0 {name=M2S3 l=6u w=4.105u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim 8%} 1565 562 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 520 0 1 {name=l28 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 380 0 0 {name=M2C3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {trim cascode, small} 1565 422 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 380 0 1 {name=l29 sig_type=std_logic lab=avss}
N 1560 550 1560 620 {lab=avss}
N 1560 490 1560 410 {lab=x23}
C {lab_wire.sym} 1560 470 0 0 {name=l30 sig_type=std_logic lab=x23}
N 1520 520 1520 600 {lab=vbn}
C {lab_pin.sym} 1520 380 0 0 {name=l31 sig_type=std_logic lab=cg3}
N 1560 350 1560 320 {lab=sum}
N -100 600 -20 600 {lab=vbn}
N -20 600 200 600 {lab=vbn}
N 200 600 420 600 {lab=vbn}
N 420 600 640 600 {lab=vbn}
N 640 600 860 600 {lab=vbn}
N 860 600 1080 600 {lab=vbn}
N 1080 600 1300 600 {lab=vbn}
N 1300 600 1520 600 {lab=vbn}
N 20 620 240 620 {lab=avss}
N 240 620 460 620 {lab=avss}
N 460 620 680 620 {lab=avss}
N 680 620 900 620 {lab=avss}
N 900 620 1120 620 {lab=avss}
N 1120 620 1340 620 {lab=avss}
N 1340 620 1560 620 {lab=avss}
N 1560 620 1700 620 {lab=avss}
N 460 320 680 320 {lab=sum}
N 680 320 900 320 {lab=sum}
N 900 320 1120 320 {lab=sum}
N 1120 320 1340 320 {lab=sum}
N 1340 320 1560 320 {lab=sum}
N 1560 320 1640 320 {lab=sum}
N 1640 320 1640 -60 {lab=sum}
N 20 200 240 200 {lab=y1}
N 240 200 360 200 {lab=y1}
T {the main sinks stop when slow rises, and the minor pair on cgm runs until the reset ends} -100 120 0 0 0.2 0.2 {}
T {m1k, the second cascode from y1 to in, is in sink_bias} -100 145 0 0 0.2 0.2 {}
T {trim lengths of 5, 4, 5 and 6 um keep every step within 0.02% of 1% at the three corners} 880 650 0 0 0.2 0.2 {}
