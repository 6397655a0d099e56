v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=avdd}
C {iopin.sym} -160 480 0 0 {name=p2 lab=avss}
C {iopin.sym} -120 70 0 0 {name=p3 lab=ib}
C {iopin.sym} 3800 60 0 1 {name=p16 lab=in}
C {ipin.sym} 820 80 0 0 {name=p5 lab=sink_en}
C {ipin.sym} 1660 80 0 0 {name=p8 lab=t0}
C {ipin.sym} 2120 80 0 0 {name=p10 lab=t1}
C {ipin.sym} 2580 80 0 0 {name=p12 lab=t2}
C {ipin.sym} 3040 80 0 0 {name=p14 lab=t3}
C {iopin.sym} 3800 260 0 1 {name=p17 lab=y1}
C {opin.sym} 100 90 0 1 {name=p4 lab=vbn}
C {opin.sym} 1330 80 0 0 {name=p6 lab=cg}
C {opin.sym} 1610 80 0 0 {name=p7 lab=cgd}
C {opin.sym} 2080 80 0 0 {name=p9 lab=cg0}
C {opin.sym} 2540 80 0 0 {name=p11 lab=cg1}
C {opin.sym} 3000 80 0 0 {name=p13 lab=cg2}
C {opin.sym} 3460 80 0 0 {name=p15 lab=cg3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ib diode, 10 ua} 25 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=MP1 l=4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror 1:1} 245 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MP2 l=4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror 1:4, 2.5 ua} 465 42 0 0 0.2 0.2 {}
N 20 -30 20 -160 {lab=avdd}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=avdd}
N -20 0 -20 -80 {lab=ib}
N 240 -30 240 -160 {lab=avdd}
C {lab_pin.sym} 240 0 0 1 {name=l2 sig_type=std_logic lab=avdd}
N 200 0 200 -80 {lab=ib}
N 460 -30 460 -160 {lab=avdd}
C {lab_pin.sym} 460 0 0 1 {name=l3 sig_type=std_logic lab=avdd}
N 420 0 420 -80 {lab=ib}
N -60 -80 -20 -80 {lab=ib}
N -20 -80 200 -80 {lab=ib}
N 200 -80 420 -80 {lab=ib}
N 20 30 20 70 {lab=ib}
N 20 70 -60 70 {lab=ib}
N -60 70 -60 -80 {lab=ib}
N -120 70 -60 70 {lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 160 0 0 {name=MRC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sets replica vds to the sinks'} 245 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 320 0 0 {name=MR l=3u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink replica} 245 362 0 0 0.2 0.2 {}
N 240 30 240 90 {lab=vbn}
N 240 90 240 130 {lab=vbn}
N 200 320 160 320 {lab=vbn}
N 160 320 160 90 {lab=vbn}
N 160 90 240 90 {lab=vbn}
N 160 90 100 90 {lab=vbn}
N 240 190 240 290 {lab=xr}
C {lab_wire.sym} 240 260 0 0 {name=l4 sig_type=std_logic lab=xr}
N 240 350 240 480 {lab=avss}
C {lab_pin.sym} 200 160 0 0 {name=l5 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 240 160 0 1 {name=l6 sig_type=std_logic lab=avss}
C {lab_pin.sym} 240 320 0 1 {name=l7 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 160 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vcas2 about 1.9 v} 465 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 320 0 0 {name=MB1 l=3.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vcas about 1.0 v} 465 362 0 0 0.2 0.2 {}
N 460 30 460 90 {lab=vcas2}
N 460 90 460 130 {lab=vcas2}
C {lab_wire.sym} 460 110 0 0 {name=l8 sig_type=std_logic lab=vcas2}
N 420 160 400 160 {lab=vcas2}
N 400 160 400 90 {lab=vcas2}
N 400 90 460 90 {lab=vcas2}
N 460 190 460 250 {lab=vcas}
N 460 250 460 290 {lab=vcas}
C {lab_wire.sym} 460 270 0 0 {name=l9 sig_type=std_logic lab=vcas}
N 420 320 400 320 {lab=vcas}
N 400 320 400 250 {lab=vcas}
N 400 250 460 250 {lab=vcas}
N 460 350 460 480 {lab=avss}
C {lab_pin.sym} 460 160 0 1 {name=l10 sig_type=std_logic lab=avss}
C {lab_pin.sym} 460 320 0 1 {name=l11 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 620 380 0 0 {name=CD1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l12 sig_type=std_logic lab=vbn}
N 620 410 620 480 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 700 380 0 0 {name=CD2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 350 0 0 {name=l13 sig_type=std_logic lab=vcas}
N 700 410 700 480 {lab=avss}
C {sg13g2_pr/cap_cmim.sym} 780 380 0 0 {name=CD3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l14 sig_type=std_logic lab=vcas2}
N 780 410 780 480 {lab=avss}
T {bias decoupling} 600 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MI1 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable inverter} 925 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 160 0 0 {name=MI2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -30 920 -160 {lab=avdd}
N 920 190 920 480 {lab=avss}
C {lab_pin.sym} 920 0 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 920 160 0 1 {name=l16 sig_type=std_logic lab=avss}
N 880 0 880 80 {lab=sink_en}
N 880 80 880 160 {lab=sink_en}
N 820 80 880 80 {lab=sink_en}
N 920 30 920 80 {lab=en_b}
N 920 80 920 130 {lab=en_b}
N 920 80 1000 80 {lab=en_b}
C {lab_pin.sym} 1000 80 0 1 {name=l17 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MG2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 160 0 0 {name=MG1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 320 0 0 {name=MG3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode gate to vcas; small switches} 1120 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -30 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1160 190 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1160 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1160 160 0 1 {name=l21 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1270 320 0 1 {name=l22 sig_type=std_logic lab=avss}
N 1160 30 1160 80 {lab=cg}
N 1160 80 1160 130 {lab=cg}
N 1270 290 1270 80 {lab=cg}
N 1160 80 1270 80 {lab=cg}
N 1270 80 1330 80 {lab=cg}
N 1270 350 1270 480 {lab=avss}
C {lab_pin.sym} 1120 0 0 0 {name=l23 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1120 160 0 0 {name=l24 sig_type=std_logic lab=sink_en}
C {lab_pin.sym} 1230 320 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=MG5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 160 0 0 {name=MG4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1530 320 0 0 {name=MG6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {dummy gate, opposite phase} 1400 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -30 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1440 190 0 0 {name=l27 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1440 0 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1440 160 0 1 {name=l29 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1550 320 0 1 {name=l30 sig_type=std_logic lab=avss}
N 1440 30 1440 80 {lab=cgd}
N 1440 80 1440 130 {lab=cgd}
N 1550 290 1550 80 {lab=cgd}
N 1440 80 1550 80 {lab=cgd}
N 1550 80 1610 80 {lab=cgd}
N 1550 350 1550 480 {lab=avss}
C {lab_pin.sym} 1400 0 0 0 {name=l31 sig_type=std_logic lab=sink_en}
C {lab_pin.sym} 1400 160 0 0 {name=l32 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1510 320 0 0 {name=l33 sig_type=std_logic lab=sink_en}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 0 0 0 {name=MT0A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 160 0 0 {name=MT0B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 0 0 0 {name=MT0D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 160 0 0 {name=MT0C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=MT0E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 0: inverter, pass gate and pull-down, small} 1680 400 0 0 0.2 0.2 {}
N 1740 -30 1740 -160 {lab=avdd}
N 1740 190 1740 480 {lab=avss}
N 2020 350 2020 480 {lab=avss}
C {lab_pin.sym} 1740 0 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1740 160 0 1 {name=l35 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1900 0 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1900 160 0 1 {name=l37 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 320 0 1 {name=l38 sig_type=std_logic lab=avss}
N 1700 0 1700 80 {lab=t0}
N 1700 80 1700 160 {lab=t0}
N 1660 80 1700 80 {lab=t0}
N 1700 160 1700 230 {lab=t0}
N 1700 230 1840 230 {lab=t0}
N 1840 230 1840 160 {lab=t0}
N 1840 160 1860 160 {lab=t0}
N 1740 30 1740 80 {lab=tb0}
N 1740 80 1740 130 {lab=tb0}
N 1740 80 1800 80 {lab=tb0}
N 1800 80 1800 0 {lab=tb0}
N 1800 0 1860 0 {lab=tb0}
C {lab_wire.sym} 1770 80 0 0 {name=l39 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1980 320 0 0 {name=l40 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1900 -30 0 0 {name=l41 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1900 190 0 0 {name=l42 sig_type=std_logic lab=cg}
N 1900 30 1900 80 {lab=cg0}
N 1900 80 1900 130 {lab=cg0}
N 1900 80 2020 80 {lab=cg0}
N 2020 80 2020 290 {lab=cg0}
N 2020 80 2080 80 {lab=cg0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 0 0 0 {name=MT1A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 160 0 0 {name=MT1B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MT1D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 160 0 0 {name=MT1C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 320 0 0 {name=MT1E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 1: inverter, pass gate and pull-down, small} 2140 400 0 0 0.2 0.2 {}
N 2200 -30 2200 -160 {lab=avdd}
N 2200 190 2200 480 {lab=avss}
N 2480 350 2480 480 {lab=avss}
C {lab_pin.sym} 2200 0 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2200 160 0 1 {name=l44 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2360 0 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2360 160 0 1 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2480 320 0 1 {name=l47 sig_type=std_logic lab=avss}
N 2160 0 2160 80 {lab=t1}
N 2160 80 2160 160 {lab=t1}
N 2120 80 2160 80 {lab=t1}
N 2160 160 2160 230 {lab=t1}
N 2160 230 2300 230 {lab=t1}
N 2300 230 2300 160 {lab=t1}
N 2300 160 2320 160 {lab=t1}
N 2200 30 2200 80 {lab=tb1}
N 2200 80 2200 130 {lab=tb1}
N 2200 80 2260 80 {lab=tb1}
N 2260 80 2260 0 {lab=tb1}
N 2260 0 2320 0 {lab=tb1}
C {lab_wire.sym} 2230 80 0 0 {name=l48 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 2440 320 0 0 {name=l49 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 2360 -30 0 0 {name=l50 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2360 190 0 0 {name=l51 sig_type=std_logic lab=cg}
N 2360 30 2360 80 {lab=cg1}
N 2360 80 2360 130 {lab=cg1}
N 2360 80 2480 80 {lab=cg1}
N 2480 80 2480 290 {lab=cg1}
N 2480 80 2540 80 {lab=cg1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 0 0 0 {name=MT2A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 160 0 0 {name=MT2B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MT2D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 160 0 0 {name=MT2C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 320 0 0 {name=MT2E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 2: inverter, pass gate and pull-down, small} 2600 400 0 0 0.2 0.2 {}
N 2660 -30 2660 -160 {lab=avdd}
N 2660 190 2660 480 {lab=avss}
N 2940 350 2940 480 {lab=avss}
C {lab_pin.sym} 2660 0 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2660 160 0 1 {name=l53 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2820 0 0 1 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2820 160 0 1 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2940 320 0 1 {name=l56 sig_type=std_logic lab=avss}
N 2620 0 2620 80 {lab=t2}
N 2620 80 2620 160 {lab=t2}
N 2580 80 2620 80 {lab=t2}
N 2620 160 2620 230 {lab=t2}
N 2620 230 2760 230 {lab=t2}
N 2760 230 2760 160 {lab=t2}
N 2760 160 2780 160 {lab=t2}
N 2660 30 2660 80 {lab=tb2}
N 2660 80 2660 130 {lab=tb2}
N 2660 80 2720 80 {lab=tb2}
N 2720 80 2720 0 {lab=tb2}
N 2720 0 2780 0 {lab=tb2}
C {lab_wire.sym} 2690 80 0 0 {name=l57 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2900 320 0 0 {name=l58 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2820 -30 0 0 {name=l59 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2820 190 0 0 {name=l60 sig_type=std_logic lab=cg}
N 2820 30 2820 80 {lab=cg2}
N 2820 80 2820 130 {lab=cg2}
N 2820 80 2940 80 {lab=cg2}
N 2940 80 2940 290 {lab=cg2}
N 2940 80 3000 80 {lab=cg2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MT3A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 160 0 0 {name=MT3B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 0 0 0 {name=MT3D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 160 0 0 {name=MT3C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 320 0 0 {name=MT3E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 3: inverter, pass gate and pull-down, small} 3060 400 0 0 0.2 0.2 {}
N 3120 -30 3120 -160 {lab=avdd}
N 3120 190 3120 480 {lab=avss}
N 3400 350 3400 480 {lab=avss}
C {lab_pin.sym} 3120 0 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3120 160 0 1 {name=l62 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3280 0 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3280 160 0 1 {name=l64 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3400 320 0 1 {name=l65 sig_type=std_logic lab=avss}
N 3080 0 3080 80 {lab=t3}
N 3080 80 3080 160 {lab=t3}
N 3040 80 3080 80 {lab=t3}
N 3080 160 3080 230 {lab=t3}
N 3080 230 3220 230 {lab=t3}
N 3220 230 3220 160 {lab=t3}
N 3220 160 3240 160 {lab=t3}
N 3120 30 3120 80 {lab=tb3}
N 3120 80 3120 130 {lab=tb3}
N 3120 80 3180 80 {lab=tb3}
N 3180 80 3180 0 {lab=tb3}
N 3180 0 3240 0 {lab=tb3}
C {lab_wire.sym} 3150 80 0 0 {name=l66 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 3360 320 0 0 {name=l67 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 3280 -30 0 0 {name=l68 sig_type=std_logic lab=cg}
C {lab_pin.sym} 3280 190 0 0 {name=l69 sig_type=std_logic lab=cg}
N 3280 30 3280 80 {lab=cg3}
N 3280 80 3280 130 {lab=cg3}
N 3280 80 3400 80 {lab=cg3}
N 3400 80 3400 290 {lab=cg3}
N 3400 80 3460 80 {lab=cg3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 160 0 0 {name=M1K l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second cascode, body on source so in can reach 4.4 v;} 3640 300 0 0 0.2 0.2 {}
T {kept out of the drawn core, which has no isolated p-well} 3640 325 0 0 0.2 0.2 {}
N 3720 130 3720 60 {lab=in}
N 3720 60 3800 60 {lab=in}
N 3720 160 3760 160 {lab=y1}
N 3760 160 3760 190 {lab=y1}
N 3760 190 3720 190 {lab=y1}
N 3720 190 3720 260 {lab=y1}
N 3720 260 3800 260 {lab=y1}
C {lab_pin.sym} 3680 160 0 0 {name=l70 sig_type=std_logic lab=vcas2}
N -160 -160 20 -160 {lab=avdd}
N 20 -160 240 -160 {lab=avdd}
N 240 -160 460 -160 {lab=avdd}
N 460 -160 920 -160 {lab=avdd}
N 920 -160 1740 -160 {lab=avdd}
N 1740 -160 2200 -160 {lab=avdd}
N 2200 -160 2660 -160 {lab=avdd}
N 2660 -160 3120 -160 {lab=avdd}
N 3120 -160 3600 -160 {lab=avdd}
N -160 480 240 480 {lab=avss}
N 240 480 460 480 {lab=avss}
N 460 480 620 480 {lab=avss}
N 620 480 700 480 {lab=avss}
N 700 480 780 480 {lab=avss}
N 780 480 920 480 {lab=avss}
N 920 480 1270 480 {lab=avss}
N 1270 480 1550 480 {lab=avss}
N 1550 480 1740 480 {lab=avss}
N 1740 480 2020 480 {lab=avss}
N 2020 480 2200 480 {lab=avss}
N 2200 480 2480 480 {lab=avss}
N 2480 480 2660 480 {lab=avss}
N 2660 480 2940 480 {lab=avss}
N 2940 480 3120 480 {lab=avss}
N 3120 480 3400 480 {lab=avss}
N 3400 480 3600 480 {lab=avss}
