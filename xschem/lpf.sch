v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=csp_out}
C {opin.sym} -400 160 0 0 {name=p5 lab=lpf_end}
C {opin.sym} -400 200 0 0 {name=p6 lab=arm}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=1e-6 l=7.95e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 0 630 0 0 {name=l14 sig_type=std_logic lab=n1}
T {chain, 2.1 kohm, 9.5 ns in sum} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R2 w=1e-6 l=7.95e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 630 0 0 {name=l18 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R3 w=1e-6 l=7.95e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l20 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 630 0 0 {name=l21 sig_type=std_logic lab=lpf_end}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 630 0 0 {name=l24 sig_type=std_logic lab=avss}
T {0.5 pf} 560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 630 0 0 {name=l28 sig_type=std_logic lab=avss}
T {0.5 pf} 760 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 630 0 0 {name=l32 sig_type=std_logic lab=avss}
T {wiring to the comparator} 960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MB0 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 600 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 570 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 600 0 0 {name=l38 sig_type=std_logic lab=avdd}
T {ib diode, 10 ua} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RB w=0.5e-6 l=57e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 630 0 0 {name=l42 sig_type=std_logic lab=ib}
T {0.3 v below vbp, cascode gate} 1360 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=MB1 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 760 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 730 0 0 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 760 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {2.5 ua} -40 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 760 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 760 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 790 0 0 {name=l53 sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 760 0 0 {name=l54 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 760 0 0 {name=M1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l56 sig_type=std_logic lab=f1}
C {lab_pin.sym} 380 760 0 0 {name=l57 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 420 790 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 760 0 0 {name=l59 sig_type=std_logic lab=avss}
T {small gate load on csp_out} 360 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=M2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l62 sig_type=std_logic lab=f2}
C {lab_pin.sym} 580 760 0 0 {name=l63 sig_type=std_logic lab=aref}
C {lab_pin.sym} 620 790 0 0 {name=l64 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 760 0 0 {name=l65 sig_type=std_logic lab=avss}
C {sg13g2_pr/rppd.sym} 800 760 0 0 {name=RD w=0.5e-6 l=38e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 730 0 0 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 790 0 0 {name=l68 sig_type=std_logic lab=s2}
T {degeneration, 20 kohm} 760 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 760 0 0 {name=MT1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 980 760 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 790 0 0 {name=l73 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 760 0 0 {name=l74 sig_type=std_logic lab=avss}
T {tail half, 8 ua} 960 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 760 0 0 {name=MT2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l77 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 760 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 790 0 0 {name=l79 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 760 0 0 {name=l80 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 760 0 0 {name=MS1 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l82 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1380 760 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 730 0 0 {name=l84 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 760 0 0 {name=l85 sig_type=std_logic lab=avdd}
T {fold source, 20 ua} 1360 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=MS2 l=4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l88 sig_type=std_logic lab=f2}
C {lab_pin.sym} -20 920 0 0 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 890 0 0 {name=l90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 920 0 0 {name=l91 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 920 0 0 {name=MS3 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l93 sig_type=std_logic lab=f2}
C {lab_pin.sym} 180 920 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 890 0 0 {name=l95 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 920 0 0 {name=l96 sig_type=std_logic lab=avdd}
T {offset current, trips 50 mv below aref} 160 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 920 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 950 0 0 {name=l99 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 920 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 890 0 0 {name=l101 sig_type=std_logic lab=f1}
C {lab_pin.sym} 420 920 0 0 {name=l102 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 920 0 0 {name=MC2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l104 sig_type=std_logic lab=g2}
C {lab_pin.sym} 580 920 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 890 0 0 {name=l106 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 920 0 0 {name=l107 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 920 0 0 {name=MM1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 0 {name=l109 sig_type=std_logic lab=o1}
C {lab_pin.sym} 780 920 0 0 {name=l110 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 950 0 0 {name=l111 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 920 0 0 {name=l112 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 920 0 0 {name=MM2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 890 0 0 {name=l114 sig_type=std_logic lab=g2}
C {lab_pin.sym} 980 920 0 0 {name=l115 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020 950 0 0 {name=l116 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 920 0 0 {name=l117 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 920 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 950 0 0 {name=l119 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1180 920 0 0 {name=l120 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 890 0 0 {name=l121 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 920 0 0 {name=l122 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 920 0 0 {name=MI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 0 {name=l124 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1380 920 0 0 {name=l125 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1420 950 0 0 {name=l126 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1420 920 0 0 {name=l127 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MI3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l129 sig_type=std_logic lab=arm}
C {lab_pin.sym} -20 1080 0 0 {name=l130 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 1050 0 0 {name=l131 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1080 0 0 {name=l132 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=MI4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l134 sig_type=std_logic lab=arm}
C {lab_pin.sym} 180 1080 0 0 {name=l135 sig_type=std_logic lab=o2}
C {lab_pin.sym} 220 1110 0 0 {name=l136 sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 1080 0 0 {name=l137 sig_type=std_logic lab=avss}
C {sg13g2_pr/rppd.sym} 400 1080 0 0 {name=RA w=1e-6 l=31.8e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1050 0 0 {name=l140 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 400 1110 0 0 {name=l141 sig_type=std_logic lab=aref}
T {arm reference, 8.4 kohm} 360 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1080 0 0 {name=CA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1050 0 0 {name=l143 sig_type=std_logic lab=aref}
C {lab_pin.sym} 600 1110 0 0 {name=l144 sig_type=std_logic lab=avss}
T {1 pf, 8 ns, off the chain so that closing sw_aux cannot kick it} 560 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1080 0 0 {name=CPA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=l146 sig_type=std_logic lab=aref}
C {lab_pin.sym} 800 1110 0 0 {name=l147 sig_type=std_logic lab=avss}
T {wiring to the comparator} 760 1125 0 0 0.2 0.2 {}
