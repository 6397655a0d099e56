v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p1 lab=avss}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p3 lab=csp_out}
C {opin.sym} -400 160 0 0 {name=p4 lab=rst}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=avdd}
T {bias diode 10 uA} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MB1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 2 0 {name=l5 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 30 2 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 0 2 0 {name=l8 sig_type=std_logic lab=avdd}
T {nmos reference 10 uA} 410 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MB2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 30 2 0 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 740 0 2 0 {name=l12 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MB3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 2 0 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1100 30 2 0 {name=l15 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1100 0 2 0 {name=l16 sig_type=std_logic lab=avdd}
T {copies the csp cascode bias} 1130 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RP w=0.5e-6 l=66e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 2 0 {name=l17 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1440 30 2 0 {name=l18 sig_type=std_logic lab=vcs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MS4 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l19 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 2 0 {name=l21 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 0 2 0 {name=l22 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MR1 l=1u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 2 0 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=rin}
C {lab_pin.sym} 20 290 2 0 {name=l25 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 260 2 0 {name=l26 sig_type=std_logic lab=avdd}
T {csp input replica, 1/30 at 20 uA,
the input's current density} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MRC l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 2 0 {name=l27 sig_type=std_logic lab=xr}
C {lab_pin.sym} 340 260 0 0 {name=l28 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 380 290 2 0 {name=l29 sig_type=std_logic lab=rin}
C {lab_pin.sym} 380 260 2 0 {name=l30 sig_type=std_logic lab=avdd}
T {replica cascode, same drain voltage as the input} 410 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MS1 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 2 0 {name=l31 sig_type=std_logic lab=rin}
C {lab_pin.sym} 700 260 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 290 2 0 {name=l33 sig_type=std_logic lab=avss}
C {lab_pin.sym} 740 260 2 0 {name=l34 sig_type=std_logic lab=avss}
T {replica sink 20 uA} 770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=MR2 l=0.45u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 2 0 {name=l35 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1060 260 0 0 {name=l36 sig_type=std_logic lab=rin}
C {lab_pin.sym} 1100 290 2 0 {name=l37 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1100 260 2 0 {name=l38 sig_type=std_logic lab=vrep}
T {follower replica, 20 uA} 1130 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=MS2 l=2u w=44u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 2 0 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 260 0 0 {name=l40 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1460 290 2 0 {name=l41 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1460 260 2 0 {name=l42 sig_type=std_logic lab=avdd}
T {20 uA plus the ladder} 1490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=MR3 l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 2 0 {name=l43 sig_type=std_logic lab=vfl}
C {lab_pin.sym} 1780 260 0 0 {name=l44 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 290 2 0 {name=l45 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 260 2 0 {name=l46 sig_type=std_logic lab=vfl}
T {floor replica, gate at avss like the saturated fco} 1850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MS3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 2 0 {name=l47 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 550 2 0 {name=l49 sig_type=std_logic lab=vfl}
C {lab_pin.sym} 20 520 2 0 {name=l50 sig_type=std_logic lab=avdd}
T {10 uA} 50 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 520 0 0 {name=RA w=2e-6 l=1.6e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 490 2 0 {name=l51 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 360 550 2 0 {name=l52 sig_type=std_logic lab=th2}
T {v_th2 2 mv below v_rep, for the slow end} 410 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 520 0 0 {name=RB w=2e-6 l=833.8e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 2 0 {name=l53 sig_type=std_logic lab=th3}
C {lab_pin.sym} 720 550 2 0 {name=l54 sig_type=std_logic lab=th1}
C {sg13g2_pr/rhigh.sym} 1080 520 0 0 {name=RC w=2e-6 l=1079.4e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 490 2 0 {name=l55 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1080 550 2 0 {name=l56 sig_type=std_logic lab=avss}
T {ladder from v_rep to avss: v_th1 at 0.535 v_rep.
tied to v_rep rather than to the floor, so that the
calibration's 1.8 pC at bcs and 3.6 v crosses it
with 0.2 v to spare and 1 pC at 3.0 v does not} 1130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 520 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 490 2 0 {name=l57 sig_type=std_logic lab=th1}
C {lab_pin.sym} 1440 550 2 0 {name=l58 sig_type=std_logic lab=avss}
T {tap decoupling} 1490 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 490 2 0 {name=l59 sig_type=std_logic lab=th2}
C {lab_pin.sym} 1800 550 2 0 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MTA l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l61 sig_type=std_logic lab=taila}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 810 2 0 {name=l63 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 780 2 0 {name=l64 sig_type=std_logic lab=avss}
T {v_th1 comparator, tail 30 uA} 50 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 780 0 0 {name=MN1A l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 2 0 {name=l65 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 340 780 0 0 {name=l66 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 380 810 2 0 {name=l67 sig_type=std_logic lab=taila}
C {lab_pin.sym} 380 780 2 0 {name=l68 sig_type=std_logic lab=avss}
T {input pair, 40 um2 each} 410 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 780 0 0 {name=MN2A l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 2 0 {name=l69 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 780 0 0 {name=l70 sig_type=std_logic lab=th1}
C {lab_pin.sym} 740 810 2 0 {name=l71 sig_type=std_logic lab=taila}
C {lab_pin.sym} 740 780 2 0 {name=l72 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 780 0 0 {name=MP1A l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 750 2 0 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 780 0 0 {name=l74 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1100 810 2 0 {name=l75 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1100 780 2 0 {name=l76 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 780 0 0 {name=MP2A l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 750 2 0 {name=l77 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 780 0 0 {name=l78 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1460 810 2 0 {name=l79 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1460 780 2 0 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=MP3A l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 2 0 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1780 780 0 0 {name=l82 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1820 810 2 0 {name=l83 sig_type=std_logic lab=set}
C {lab_pin.sym} 1820 780 2 0 {name=l84 sig_type=std_logic lab=avdd}
T {second stage 15 uA} 1850 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN3A l=4u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 2 0 {name=l85 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 1040 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1070 2 0 {name=l87 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 1040 2 0 {name=l88 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1040 0 0 {name=MTB l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1010 2 0 {name=l89 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 340 1040 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 1070 2 0 {name=l91 sig_type=std_logic lab=avss}
C {lab_pin.sym} 380 1040 2 0 {name=l92 sig_type=std_logic lab=avss}
T {v_th2 comparator, tail 30 uA} 410 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1040 0 0 {name=MN1B l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 2 0 {name=l93 sig_type=std_logic lab=o2}
C {lab_pin.sym} 700 1040 0 0 {name=l94 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 740 1070 2 0 {name=l95 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 740 1040 2 0 {name=l96 sig_type=std_logic lab=avss}
T {input pair, 40 um2 each} 770 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1040 0 0 {name=MN2B l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 2 0 {name=l97 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1060 1040 0 0 {name=l98 sig_type=std_logic lab=th2}
C {lab_pin.sym} 1100 1070 2 0 {name=l99 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1100 1040 2 0 {name=l100 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1040 0 0 {name=MP1B l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 2 0 {name=l101 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 1040 0 0 {name=l102 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1460 1070 2 0 {name=l103 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1460 1040 2 0 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1040 0 0 {name=MP2B l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 2 0 {name=l105 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1780 1040 0 0 {name=l106 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1820 1070 2 0 {name=l107 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1820 1040 2 0 {name=l108 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MP3B l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l109 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 1330 2 0 {name=l111 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1300 2 0 {name=l112 sig_type=std_logic lab=avdd}
T {second stage 15 uA} 50 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1300 0 0 {name=MN3B l=4u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 2 0 {name=l113 sig_type=std_logic lab=clr}
C {lab_pin.sym} 340 1300 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 1330 2 0 {name=l115 sig_type=std_logic lab=avss}
C {lab_pin.sym} 380 1300 2 0 {name=l116 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1300 0 0 {name=ML1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1270 2 0 {name=l117 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 700 1300 0 0 {name=l118 sig_type=std_logic lab=clr}
C {lab_pin.sym} 740 1330 2 0 {name=l119 sig_type=std_logic lab=lq1}
C {lab_pin.sym} 740 1300 2 0 {name=l120 sig_type=std_logic lab=avdd}
T {set-reset latch, q = nor(clr, qb)} 770 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1300 0 0 {name=ML2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 2 0 {name=l121 sig_type=std_logic lab=lq1}
C {lab_pin.sym} 1060 1300 0 0 {name=l122 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 1330 2 0 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 1300 2 0 {name=l124 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1300 0 0 {name=ML3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 2 0 {name=l125 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 1300 0 0 {name=l126 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1460 1330 2 0 {name=l127 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1460 1300 2 0 {name=l128 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=ML4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 2 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 1300 0 0 {name=l130 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 1330 2 0 {name=l131 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 1300 2 0 {name=l132 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=ML5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 2 0 {name=l133 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1560 0 0 {name=l134 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1590 2 0 {name=l135 sig_type=std_logic lab=lq2}
C {lab_pin.sym} 20 1560 2 0 {name=l136 sig_type=std_logic lab=avdd}
T {qb = nor(set, q)} 50 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1560 0 0 {name=ML6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1530 2 0 {name=l137 sig_type=std_logic lab=lq2}
C {lab_pin.sym} 340 1560 0 0 {name=l138 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 1590 2 0 {name=l139 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 1560 2 0 {name=l140 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1560 0 0 {name=ML7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 2 0 {name=l141 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 1560 0 0 {name=l142 sig_type=std_logic lab=set}
C {lab_pin.sym} 740 1590 2 0 {name=l143 sig_type=std_logic lab=avss}
C {lab_pin.sym} 740 1560 2 0 {name=l144 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1560 0 0 {name=ML8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 2 0 {name=l145 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 1560 0 0 {name=l146 sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 1590 2 0 {name=l147 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1100 1560 2 0 {name=l148 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1560 0 0 {name=MI1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 2 0 {name=l149 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 1560 0 0 {name=l150 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1460 1590 2 0 {name=l151 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1460 1560 2 0 {name=l152 sig_type=std_logic lab=avdd}
T {rst buffer} 1490 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1560 0 0 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 2 0 {name=l153 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 1560 0 0 {name=l154 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 1590 2 0 {name=l155 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 1560 2 0 {name=l156 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1790 2 0 {name=l157 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 0 1850 2 0 {name=l158 sig_type=std_logic lab=avss}
T {wire load} 50 1750 0 0 0.2 0.2 {}
C {opin.sym} -400 200 0 0 {name=p5 lab=slow}
C {opin.sym} -400 240 0 0 {name=p6 lab=vcl}
C {sg13g2_pr/rhigh.sym} 0 2080 0 0 {name=RD w=2e-6 l=263e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 2 0 {name=l159 sig_type=std_logic lab=th2}
C {lab_pin.sym} 0 2110 2 0 {name=l160 sig_type=std_logic lab=th3}
T {v_th3 330 mv under v_th2, the slow window} -40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 2080 0 0 {name=C3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2050 2 0 {name=l161 sig_type=std_logic lab=th3}
C {lab_pin.sym} 360 2110 2 0 {name=l162 sig_type=std_logic lab=avss}
T {tap decoupling} 320 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2080 0 0 {name=MTC l=4u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 2 0 {name=l163 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 700 2080 0 0 {name=l164 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 2110 2 0 {name=l165 sig_type=std_logic lab=avss}
C {lab_pin.sym} 740 2080 2 0 {name=l166 sig_type=std_logic lab=avss}
T {v_th3 comparator, tail 30 uA} 770 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2080 0 0 {name=MN1C l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 2 0 {name=l167 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1060 2080 0 0 {name=l168 sig_type=std_logic lab=csp_out}
C {lab_pin.sym} 1100 2110 2 0 {name=l169 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 1100 2080 2 0 {name=l170 sig_type=std_logic lab=avss}
T {input pair, 40 um2 each} 1130 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2080 0 0 {name=MN2C l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2050 2 0 {name=l171 sig_type=std_logic lab=o3a}
C {lab_pin.sym} 1420 2080 0 0 {name=l172 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1460 2110 2 0 {name=l173 sig_type=std_logic lab=tailc}
C {lab_pin.sym} 1460 2080 2 0 {name=l174 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2080 0 0 {name=MP1C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2050 2 0 {name=l175 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1780 2080 0 0 {name=l176 sig_type=std_logic lab=o3a}
C {lab_pin.sym} 1820 2110 2 0 {name=l177 sig_type=std_logic lab=o3a}
C {lab_pin.sym} 1820 2080 2 0 {name=l178 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MP2C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 2 0 {name=l179 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 2340 0 0 {name=l180 sig_type=std_logic lab=o3a}
C {lab_pin.sym} 20 2370 2 0 {name=l181 sig_type=std_logic lab=o3}
C {lab_pin.sym} 20 2340 2 0 {name=l182 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2340 0 0 {name=MP3C l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2310 2 0 {name=l183 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 340 2340 0 0 {name=l184 sig_type=std_logic lab=o3}
C {lab_pin.sym} 380 2370 2 0 {name=l185 sig_type=std_logic lab=above3}
C {lab_pin.sym} 380 2340 2 0 {name=l186 sig_type=std_logic lab=avdd}
T {second stage 15 uA} 410 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2340 0 0 {name=MN3C l=4u w=15u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2310 2 0 {name=l187 sig_type=std_logic lab=above3}
C {lab_pin.sym} 700 2340 0 0 {name=l188 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 2370 2 0 {name=l189 sig_type=std_logic lab=avss}
C {lab_pin.sym} 740 2340 2 0 {name=l190 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2340 0 0 {name=MF1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2310 2 0 {name=l191 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2340 0 0 {name=l192 sig_type=std_logic lab=above3}
C {lab_pin.sym} 1100 2370 2 0 {name=l193 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 1100 2340 2 0 {name=l194 sig_type=std_logic lab=avdd}
T {slow buffer} 1130 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2340 0 0 {name=MF2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2310 2 0 {name=l195 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 1420 2340 0 0 {name=l196 sig_type=std_logic lab=above3}
C {lab_pin.sym} 1460 2370 2 0 {name=l197 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1460 2340 2 0 {name=l198 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MF3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 2 0 {name=l199 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 2600 0 0 {name=l200 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 20 2630 2 0 {name=l201 sig_type=std_logic lab=slow}
C {lab_pin.sym} 20 2600 2 0 {name=l202 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2600 0 0 {name=MF4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 2 0 {name=l203 sig_type=std_logic lab=slow}
C {lab_pin.sym} 340 2600 0 0 {name=l204 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 380 2630 2 0 {name=l205 sig_type=std_logic lab=avss}
C {lab_pin.sym} 380 2600 2 0 {name=l206 sig_type=std_logic lab=avss}
C {sg13g2_pr/rhigh.sym} 0 2520 0 0 {name=RC2 w=2e-6 l=184.2e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2490 2 0 {name=l200 sig_type=std_logic lab=th1}
C {lab_pin.sym} 0 2550 2 0 {name=l201 sig_type=std_logic lab=vcl}
T {clamp gate at 0.457 v_rep, so that
the clamp holds csp_out 0.13 to
0.18 v under v_th1 at every corner} -40 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 2520 0 0 {name=C4 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2490 2 0 {name=l202 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 360 2550 2 0 {name=l203 sig_type=std_logic lab=avss}
T {tap decoupling} 320 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 2470 2 0 {name=l4001 sig_type=std_logic lab=set}
C {lab_pin.sym} 2300 2530 2 0 {name=l4002 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2420 2500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2420 2470 2 0 {name=l4003 sig_type=std_logic lab=clr}
C {lab_pin.sym} 2420 2530 2 0 {name=l4004 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2540 2500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2540 2470 2 0 {name=l4005 sig_type=std_logic lab=q}
C {lab_pin.sym} 2540 2530 2 0 {name=l4006 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2660 2500 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2660 2470 2 0 {name=l4007 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2660 2530 2 0 {name=l4008 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2780 2500 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2780 2470 2 0 {name=l4009 sig_type=std_logic lab=above3}
C {lab_pin.sym} 2780 2530 2 0 {name=l4010 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cpara.sym} 2900 2500 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2900 2470 2 0 {name=l4011 sig_type=std_logic lab=slow_b}
C {lab_pin.sym} 2900 2530 2 0 {name=l4012 sig_type=std_logic lab=avss}
T {wire loads of the comparators' outputs and the latch, 5 fF each} 2300 2580 0 0 0.2 0.2 {}
