v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=avdd}
C {iopin.sym} -160 480 0 0 {name=p2 lab=avss}
C {iopin.sym} -120 70 0 0 {name=p3 lab=ib}
C {iopin.sym} 5000 60 0 1 {name=p16 lab=in}
C {ipin.sym} 820 80 0 0 {name=p5 lab=sink_en}
C {ipin.sym} 1100 20 0 0 {name=p18 lab=slow}
C {ipin.sym} 2460 80 0 0 {name=p8 lab=t0}
C {ipin.sym} 3020 80 0 0 {name=p10 lab=t1}
C {ipin.sym} 3580 80 0 0 {name=p12 lab=t2}
C {ipin.sym} 4140 80 0 0 {name=p14 lab=t3}
C {iopin.sym} 5000 260 0 1 {name=p17 lab=y1}
C {opin.sym} 100 90 0 1 {name=p4 lab=vbn}
C {opin.sym} 2030 80 0 0 {name=p6 lab=cg}
C {opin.sym} 2310 80 0 0 {name=p7 lab=cgm}
C {opin.sym} 2880 80 0 0 {name=p9 lab=cg0}
C {opin.sym} 3440 80 0 0 {name=p11 lab=cg1}
C {opin.sym} 4000 80 0 0 {name=p13 lab=cg2}
C {opin.sym} 4560 80 0 0 {name=p15 lab=cg3}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 0 0 0 {name=MG2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 160 0 0 {name=MG1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 320 0 0 {name=MG3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {main cascode gate, on with en_main} 1820 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -30 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1860 190 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1860 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1860 160 0 1 {name=l21 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1970 320 0 1 {name=l22 sig_type=std_logic lab=avss}
N 1860 30 1860 80 {lab=cg}
N 1860 80 1860 130 {lab=cg}
N 1970 290 1970 80 {lab=cg}
N 1860 80 1970 80 {lab=cg}
N 1970 80 2030 80 {lab=cg}
N 1970 350 1970 480 {lab=avss}
C {lab_pin.sym} 1820 0 0 0 {name=l23 sig_type=std_logic lab=en_main_b}
C {lab_pin.sym} 1820 160 0 0 {name=l24 sig_type=std_logic lab=en_main}
C {lab_pin.sym} 1930 320 0 0 {name=l25 sig_type=std_logic lab=en_main_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 0 0 0 {name=MG8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 160 0 0 {name=MG7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 320 0 0 {name=MG9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minor cascode gate, on with sink_en} 2100 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -30 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2140 190 0 0 {name=l27 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2140 160 0 1 {name=l29 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2250 320 0 1 {name=l30 sig_type=std_logic lab=avss}
N 2140 30 2140 80 {lab=cgm}
N 2140 80 2140 130 {lab=cgm}
N 2250 290 2250 80 {lab=cgm}
N 2140 80 2250 80 {lab=cgm}
N 2250 80 2310 80 {lab=cgm}
N 2250 350 2250 480 {lab=avss}
C {lab_pin.sym} 2100 0 0 0 {name=l31 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2100 160 0 0 {name=l32 sig_type=std_logic lab=sink_en}
C {lab_pin.sym} 2210 320 0 0 {name=l33 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=MT0A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 160 0 0 {name=MT0B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 0 0 0 {name=MT0D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 160 0 0 {name=MT0C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MT0E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 0: inverter, pass gate and pull-down, small} 2480 400 0 0 0.2 0.2 {}
N 2540 -30 2540 -160 {lab=avdd}
N 2540 190 2540 480 {lab=avss}
N 2820 350 2820 480 {lab=avss}
C {lab_pin.sym} 2540 0 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2540 160 0 1 {name=l35 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2700 0 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2700 160 0 1 {name=l37 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2820 320 0 1 {name=l38 sig_type=std_logic lab=avss}
N 2500 0 2500 80 {lab=t0}
N 2500 80 2500 160 {lab=t0}
N 2460 80 2500 80 {lab=t0}
N 2500 160 2500 230 {lab=t0}
N 2500 230 2640 230 {lab=t0}
N 2640 230 2640 160 {lab=t0}
N 2640 160 2660 160 {lab=t0}
N 2540 30 2540 80 {lab=tb0}
N 2540 80 2540 130 {lab=tb0}
N 2540 80 2600 80 {lab=tb0}
N 2600 80 2600 0 {lab=tb0}
N 2600 0 2660 0 {lab=tb0}
C {lab_wire.sym} 2570 80 0 0 {name=l39 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 2780 320 0 0 {name=l40 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 2700 -30 0 0 {name=l41 sig_type=std_logic lab=cg}
C {lab_pin.sym} 2700 190 0 0 {name=l42 sig_type=std_logic lab=cg}
N 2700 30 2700 80 {lab=cg0}
N 2700 80 2700 130 {lab=cg0}
N 2700 80 2820 80 {lab=cg0}
N 2820 80 2820 290 {lab=cg0}
N 2820 80 2880 80 {lab=cg0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 0 0 0 {name=MT1A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 160 0 0 {name=MT1B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 0 0 0 {name=MT1D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 160 0 0 {name=MT1C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 320 0 0 {name=MT1E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 1: inverter, pass gate and pull-down, small} 3040 400 0 0 0.2 0.2 {}
N 3100 -30 3100 -160 {lab=avdd}
N 3100 190 3100 480 {lab=avss}
N 3380 350 3380 480 {lab=avss}
C {lab_pin.sym} 3100 0 0 1 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3100 160 0 1 {name=l44 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3260 0 0 1 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3260 160 0 1 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3380 320 0 1 {name=l47 sig_type=std_logic lab=avss}
N 3060 0 3060 80 {lab=t1}
N 3060 80 3060 160 {lab=t1}
N 3020 80 3060 80 {lab=t1}
N 3060 160 3060 230 {lab=t1}
N 3060 230 3200 230 {lab=t1}
N 3200 230 3200 160 {lab=t1}
N 3200 160 3220 160 {lab=t1}
N 3100 30 3100 80 {lab=tb1}
N 3100 80 3100 130 {lab=tb1}
N 3100 80 3160 80 {lab=tb1}
N 3160 80 3160 0 {lab=tb1}
N 3160 0 3220 0 {lab=tb1}
C {lab_wire.sym} 3130 80 0 0 {name=l48 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 3340 320 0 0 {name=l49 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 3260 -30 0 0 {name=l50 sig_type=std_logic lab=cg}
C {lab_pin.sym} 3260 190 0 0 {name=l51 sig_type=std_logic lab=cg}
N 3260 30 3260 80 {lab=cg1}
N 3260 80 3260 130 {lab=cg1}
N 3260 80 3380 80 {lab=cg1}
N 3380 80 3380 290 {lab=cg1}
N 3380 80 3440 80 {lab=cg1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 0 0 0 {name=MT2A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 160 0 0 {name=MT2B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 0 0 0 {name=MT2D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 160 0 0 {name=MT2C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 320 0 0 {name=MT2E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 2: inverter, pass gate and pull-down, small} 3600 400 0 0 0.2 0.2 {}
N 3660 -30 3660 -160 {lab=avdd}
N 3660 190 3660 480 {lab=avss}
N 3940 350 3940 480 {lab=avss}
C {lab_pin.sym} 3660 0 0 1 {name=l52 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3660 160 0 1 {name=l53 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3820 0 0 1 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3820 160 0 1 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 3940 320 0 1 {name=l56 sig_type=std_logic lab=avss}
N 3620 0 3620 80 {lab=t2}
N 3620 80 3620 160 {lab=t2}
N 3580 80 3620 80 {lab=t2}
N 3620 160 3620 230 {lab=t2}
N 3620 230 3760 230 {lab=t2}
N 3760 230 3760 160 {lab=t2}
N 3760 160 3780 160 {lab=t2}
N 3660 30 3660 80 {lab=tb2}
N 3660 80 3660 130 {lab=tb2}
N 3660 80 3720 80 {lab=tb2}
N 3720 80 3720 0 {lab=tb2}
N 3720 0 3780 0 {lab=tb2}
C {lab_wire.sym} 3690 80 0 0 {name=l57 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 3900 320 0 0 {name=l58 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 3820 -30 0 0 {name=l59 sig_type=std_logic lab=cg}
C {lab_pin.sym} 3820 190 0 0 {name=l60 sig_type=std_logic lab=cg}
N 3820 30 3820 80 {lab=cg2}
N 3820 80 3820 130 {lab=cg2}
N 3820 80 3940 80 {lab=cg2}
N 3940 80 3940 290 {lab=cg2}
N 3940 80 4000 80 {lab=cg2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MT3A l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 160 0 0 {name=MT3B l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 0 0 0 {name=MT3D l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4360 160 0 0 {name=MT3C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 320 0 0 {name=MT3E l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 3: inverter, pass gate and pull-down, small} 4160 400 0 0 0.2 0.2 {}
N 4220 -30 4220 -160 {lab=avdd}
N 4220 190 4220 480 {lab=avss}
N 4500 350 4500 480 {lab=avss}
C {lab_pin.sym} 4220 0 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4220 160 0 1 {name=l62 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4380 0 0 1 {name=l63 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4380 160 0 1 {name=l64 sig_type=std_logic lab=avss}
C {lab_pin.sym} 4500 320 0 1 {name=l65 sig_type=std_logic lab=avss}
N 4180 0 4180 80 {lab=t3}
N 4180 80 4180 160 {lab=t3}
N 4140 80 4180 80 {lab=t3}
N 4180 160 4180 230 {lab=t3}
N 4180 230 4320 230 {lab=t3}
N 4320 230 4320 160 {lab=t3}
N 4320 160 4340 160 {lab=t3}
N 4220 30 4220 80 {lab=tb3}
N 4220 80 4220 130 {lab=tb3}
N 4220 80 4280 80 {lab=tb3}
N 4280 80 4280 0 {lab=tb3}
N 4280 0 4340 0 {lab=tb3}
C {lab_wire.sym} 4250 80 0 0 {name=l66 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 4460 320 0 0 {name=l67 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 4380 -30 0 0 {name=l68 sig_type=std_logic lab=cg}
C {lab_pin.sym} 4380 190 0 0 {name=l69 sig_type=std_logic lab=cg}
N 4380 30 4380 80 {lab=cg3}
N 4380 80 4380 130 {lab=cg3}
N 4380 80 4500 80 {lab=cg3}
N 4500 80 4500 290 {lab=cg3}
N 4500 80 4560 80 {lab=cg3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 160 0 0 {name=M1K l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second cascode, body on source so in can reach 4.4 v;} 4840 300 0 0 0.2 0.2 {}
T {kept out of the drawn core, which has no isolated p-well} 4840 325 0 0 0.2 0.2 {}
N 4920 130 4920 60 {lab=in}
N 4920 60 5000 60 {lab=in}
N 4920 160 4960 160 {lab=y1}
N 4960 160 4960 190 {lab=y1}
N 4960 190 4920 190 {lab=y1}
N 4920 190 4920 260 {lab=y1}
N 4920 260 5000 260 {lab=y1}
C {lab_pin.sym} 4880 160 0 0 {name=l70 sig_type=std_logic lab=vcas2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -80 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -80 0 1 {name=l100 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1160 -80 0 0 {name=l101 sig_type=std_logic lab=en_b}
N 1200 -110 1200 -160 {lab=avdd}
N 1200 -50 1200 -10 {lab=nm1}
C {lab_wire.sym} 1200 -30 0 0 {name=l102 sig_type=std_logic lab=nm1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 20 0 0 {name=MN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 20 0 1 {name=l103 sig_type=std_logic lab=avdd}
N 1100 20 1160 20 {lab=slow}
N 1200 50 1200 80 {lab=en_main}
N 1200 80 1200 130 {lab=en_main}
N 1200 80 1360 80 {lab=en_main}
N 1360 80 1360 130 {lab=en_main}
N 1360 80 1460 80 {lab=en_main}
C {lab_wire.sym} 1270 80 0 0 {name=l104 sig_type=std_logic lab=en_main}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 160 0 0 {name=MN3 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 160 0 1 {name=l105 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1160 160 0 0 {name=l106 sig_type=std_logic lab=en_b}
N 1200 190 1200 480 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 160 0 0 {name=MN4 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 160 0 1 {name=l107 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1320 160 0 0 {name=l108 sig_type=std_logic lab=slow}
N 1360 190 1360 480 {lab=avss}
T {nor: main sinks on while sink_en and not slow} 1100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 0 0 0 {name=MN5 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 160 0 0 {name=MN6 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 0 0 1 {name=l109 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1500 160 0 1 {name=l110 sig_type=std_logic lab=avss}
N 1460 0 1460 80 {lab=en_main}
N 1460 80 1460 160 {lab=en_main}
N 1500 -30 1500 -160 {lab=avdd}
N 1500 190 1500 480 {lab=avss}
N 1500 30 1500 80 {lab=en_main_b}
N 1500 80 1500 130 {lab=en_main_b}
N 1500 80 1580 80 {lab=en_main_b}
C {lab_pin.sym} 1580 80 0 1 {name=l111 sig_type=std_logic lab=en_main_b}
N -160 -160 20 -160 {lab=avdd}
N 20 -160 240 -160 {lab=avdd}
N 240 -160 460 -160 {lab=avdd}
N 460 -160 920 -160 {lab=avdd}
N 920 -160 1200 -160 {lab=avdd}
N 1200 -160 1500 -160 {lab=avdd}
N 1500 -160 2540 -160 {lab=avdd}
N 2540 -160 3100 -160 {lab=avdd}
N 3100 -160 3660 -160 {lab=avdd}
N 3660 -160 4220 -160 {lab=avdd}
N 4220 -160 4800 -160 {lab=avdd}
N -160 480 240 480 {lab=avss}
N 240 480 460 480 {lab=avss}
N 460 480 620 480 {lab=avss}
N 620 480 700 480 {lab=avss}
N 700 480 780 480 {lab=avss}
N 780 480 920 480 {lab=avss}
N 920 480 1200 480 {lab=avss}
N 1200 480 1360 480 {lab=avss}
N 1360 480 1500 480 {lab=avss}
N 1500 480 1970 480 {lab=avss}
N 1970 480 2250 480 {lab=avss}
N 2250 480 2540 480 {lab=avss}
N 2540 480 2820 480 {lab=avss}
N 2820 480 3100 480 {lab=avss}
N 3100 480 3380 480 {lab=avss}
N 3380 480 3660 480 {lab=avss}
N 3660 480 3940 480 {lab=avss}
N 3940 480 4220 480 {lab=avss}
N 4220 480 4500 480 {lab=avss}
N 4500 480 4800 480 {lab=avss}
