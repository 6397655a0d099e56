v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=avss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -110 0 0 {name=p4 lab=ib_csp}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ib_sch}
C {opin.sym} -300 -50 0 0 {name=p6 lab=ib_lpf}
C {opin.sym} -300 -20 0 0 {name=p7 lab=ib_int}
C {opin.sym} -300 10 0 0 {name=p8 lab=ib_core}
C {opin.sym} -300 40 0 0 {name=p9 lab=ib_hold}
C {opin.sym} -300 70 0 0 {name=p10 lab=ib_ctrl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {reference diode, vgs about 0.75 v at 10 ua} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ib_csp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l9 lab=ib_sch}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 380 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l13 lab=ib_lpf}
C {lab_pin.sym} 500 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=ib_int}
C {lab_pin.sym} 660 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 700 30 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l21 lab=ib_core}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 860 30 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 860 0 0 0 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=ib_hold}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 0 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=l29 lab=ib_ctrl}
C {lab_pin.sym} 1140 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1180 30 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 1180 0 0 0 {name=l32 lab=avss}
T {1:1 mirror outputs, l 4 um for output resistance and matching} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 150 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 100 180 0 0 {name=l34 lab=avss}
T {gate line across the channel} 130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 400 0 0 {name=CB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 370 2 0 {name=l3001 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -200 430 2 0 {name=l3002 sig_type=std_logic lab=avss}
T {gate line decoupling 5.4 pF: holds the line that
the seven mirrors share against the kicks of their
drains, so one block's edges do not move another's
current; charged in 0.4 us at power-up} -140 380 0 0 0.2 0.2 {}
