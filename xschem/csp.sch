v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 160 0 0 1 {name=p0 lab=avdd}
C {iopin.sym} 160 720 0 1 {name=p1 lab=avss}
C {iopin.sym} 280 1960 0 1 {name=p2 lab=ib}
C {ipin.sym} 280 140 0 0 {name=p3 lab=amp_in}
C {iopin.sym} 280 1000 0 1 {name=p4 lab=in}
C {opin.sym} 1940 310 0 0 {name=p5 lab=csp_out}
C {ipin.sym} 280 1500 0 0 {name=p6 lab=fb_on}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 140 0 0 {name=M1 l=1u w=640u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M2 l=0.5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 620 0 0 {name=M3 l=3u w=700u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 460 0 0 {name=M4 l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=M5 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 140 0 0 {name=M6 l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 480 0 0 {name=M7 l=0.45u w=600u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 140 0 0 {name=M8 l=2u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 480 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1440 930 0 0 {name=RF w=0.5e-6 l=618e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 980 1 0 {name=MSA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 980 3 1 {name=MSB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1120 0 0 {name=MSC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1420 0 0 {name=MSD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 1600 0 0 {name=CG model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1580 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1420 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CI model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1580 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1840 1400 0 0 {name=RM1 w=0.5e-6 l=85e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1840 1600 0 0 {name=RM2 w=0.5e-6 l=85e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1700 1600 0 0 {name=CM model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1900 0 1 {name=MB0 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1900 0 0 {name=MB1 l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2180 0 1 {name=MB2 l=3u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 1900 0 0 {name=MB3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 2060 0 0 {name=MB4 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 2190 0 0 {name=RBC w=0.5e-6 l=80e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1900 0 0 {name=MB6 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 2030 0 0 {name=RCP w=0.5e-6 l=66e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 2180 0 0 {name=MB5 l=3u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3180 0 0 {name=MHN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 640 3180 0 0 {name=RFN w=0.5e-6 l=5070e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 3330 0 0 {name=CFN model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2740 2 1 {name=MHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 640 2740 2 0 {name=RFP w=0.5e-6 l=5070e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 2600 2 0 {name=CFP model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 930 2 1 {name=MHF l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2300 2640 0 0 {name=RT w=0.5e-6 l=2700e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2300 2840 0 0 {name=CT model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 2660 0 1 {name=MTP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 2820 0 1 {name=MTN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1640 2740 2 0 {name=RFC w=0.5e-6 l=2000e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1640 2600 2 0 {name=CCP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 2740 2 1 {name=MHC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1640 3180 0 0 {name=RFB w=0.5e-6 l=2000e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1640 3330 0 0 {name=CBC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 3180 0 0 {name=MHB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 380 1100 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 480 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1820 480 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
N 160 0 440 0 {}
N 440 0 920 0 {}
N 920 0 1660 0 {}
N 1660 0 2700 0 {}
N 160 720 920 720 {}
N 920 720 1300 720 {}
N 1300 720 1440 720 {}
N 1440 720 1660 720 {}
N 1660 720 1820 720 {}
N 1820 720 2700 720 {}
N 280 140 400 140 {}
N 440 0 440 110 {}
N 440 110 440 140 {}
N 440 170 440 270 {}
N 440 300 520 300 {}
N 920 0 920 110 {}
N 920 110 920 140 {}
N 920 170 920 270 {}
N 920 300 1000 300 {}
N 920 330 920 380 {}
N 920 380 920 430 {}
N 920 460 1000 460 {}
N 920 490 920 540 {}
N 920 540 920 590 {}
N 440 330 440 540 {}
N 440 540 920 540 {}
N 920 620 920 650 {}
N 920 650 920 720 {}
N 920 380 1300 380 {}
N 1300 380 1300 450 {}
N 1300 510 1300 720 {}
N 1300 380 1440 380 {}
N 1440 380 1440 450 {}
N 1440 510 1440 720 {}
N 1660 0 1660 110 {}
N 1660 110 1660 140 {}
N 1660 170 1660 310 {}
N 1660 310 1660 450 {}
N 1660 450 1660 480 {}
N 1440 380 1540 380 {}
N 1540 380 1540 480 {}
N 1540 480 1620 480 {}
N 1660 510 1660 720 {}
N 1660 310 1820 310 {}
N 1820 310 1820 450 {}
N 1820 510 1820 720 {}
N 1820 310 1940 310 {}
N 160 1240 380 1240 {}
N 380 1240 2700 1240 {}
N 280 1000 380 1000 {}
N 380 1000 380 1070 {}
N 380 1130 380 1240 {}
N 380 1000 590 1000 {}
N 620 1000 650 1000 {}
N 990 1000 1020 1000 {}
N 650 1000 820 1000 {}
N 820 1000 990 1000 {}
N 620 920 620 960 {}
N 620 920 1020 920 {}
N 1020 920 1020 960 {}
N 820 1000 820 1090 {}
N 820 1120 900 1120 {}
N 820 1150 820 1180 {}
N 820 1180 900 1180 {}
N 1050 1000 1300 1000 {}
N 1300 1000 1440 1000 {}
N 1440 960 1440 1000 {}
N 1300 960 1300 1000 {}
N 1300 900 1300 930 {}
N 1300 880 1300 900 {}
N 1300 880 1440 880 {}
N 1440 880 1440 900 {}
N 1440 860 1440 880 {}
N 1440 860 1940 860 {}
N 160 1320 440 1320 {}
N 440 1320 860 1320 {}
N 860 1320 1840 1320 {}
N 1840 1320 2700 1320 {}
N 160 1680 440 1680 {}
N 440 1680 600 1680 {}
N 600 1680 1260 1680 {}
N 1260 1680 1700 1680 {}
N 1700 1680 1840 1680 {}
N 1840 1680 2700 1680 {}
N 440 1320 440 1390 {}
N 440 1390 440 1420 {}
N 440 1610 440 1680 {}
N 440 1580 440 1610 {}
N 360 1420 400 1420 {}
N 360 1420 360 1500 {}
N 360 1500 360 1580 {}
N 360 1580 400 1580 {}
N 280 1500 360 1500 {}
N 440 1450 440 1500 {}
N 440 1500 440 1550 {}
N 440 1500 600 1500 {}
N 600 1500 600 1570 {}
N 600 1630 600 1680 {}
N 860 1320 860 1390 {}
N 860 1390 860 1420 {}
N 600 1500 760 1500 {}
N 760 1420 820 1420 {}
N 760 1420 760 1500 {}
N 760 1500 760 1580 {}
N 760 1580 820 1580 {}
N 860 1450 860 1500 {}
N 860 1500 860 1550 {}
N 860 1580 940 1580 {}
N 860 1610 860 1630 {}
N 860 1630 940 1630 {}
N 860 1500 1260 1500 {}
N 1260 1500 1260 1570 {}
N 1260 1630 1260 1680 {}
N 1260 1500 1360 1500 {}
N 1840 1320 1840 1370 {}
N 1840 1630 1840 1680 {}
N 1700 1630 1700 1680 {}
N 1840 1430 1840 1500 {}
N 1840 1500 1840 1570 {}
N 1700 1500 1840 1500 {}
N 1700 1500 1700 1570 {}
N 160 1800 420 1800 {}
N 420 1800 640 1800 {}
N 640 1800 1040 1800 {}
N 1040 1800 1880 1800 {}
N 1880 1800 2700 1800 {}
N 160 2280 640 2280 {}
N 640 2280 1040 2280 {}
N 1040 2280 1880 2280 {}
N 1880 2280 2700 2280 {}
N 420 1800 420 1870 {}
N 420 1870 420 1900 {}
N 640 1800 640 1870 {}
N 640 1870 640 1900 {}
N 460 1900 500 1900 {}
N 500 1900 600 1900 {}
N 420 1930 420 1960 {}
N 420 1960 500 1960 {}
N 500 1900 500 1960 {}
N 280 1960 420 1960 {}
N 640 1930 640 2100 {}
N 640 2100 640 2150 {}
N 640 2180 640 2210 {}
N 640 2210 640 2280 {}
N 640 2100 700 2100 {}
N 700 2100 700 2180 {}
N 680 2180 700 2180 {}
N 700 2180 1000 2180 {}
N 1040 1800 1040 1870 {}
N 1040 1870 1040 1900 {}
N 1040 2210 1040 2280 {}
N 1040 2180 1040 2210 {}
N 1040 1930 1040 1960 {}
N 1040 1960 1040 2000 {}
N 980 1900 1000 1900 {}
N 980 1900 980 1960 {}
N 980 1960 1040 1960 {}
N 1040 2060 1040 2150 {}
N 1880 1800 1880 1870 {}
N 1880 1870 1880 1900 {}
N 1880 1930 1880 1960 {}
N 1880 1960 1880 2030 {}
N 1880 2060 1960 2060 {}
N 1820 1960 1880 1960 {}
N 1820 1960 1820 2060 {}
N 1820 2060 1840 2060 {}
N 1880 2090 1880 2160 {}
N 1880 2220 1880 2280 {}
N 160 2440 640 2440 {}
N 640 2440 1640 2440 {}
N 1640 2440 2120 2440 {}
N 2120 2440 2300 2440 {}
N 2300 2440 2700 2440 {}
N 160 2920 2120 2920 {}
N 2120 2920 2300 2920 {}
N 2300 2920 2700 2920 {}
N 640 2440 640 2570 {}
N 640 2630 640 2680 {}
N 640 2680 640 2710 {}
N 640 2680 800 2680 {}
N 800 2680 800 2710 {}
N 800 2680 900 2680 {}
N 640 2770 640 2820 {}
N 640 2820 800 2820 {}
N 800 2770 800 2820 {}
N 540 2820 640 2820 {}
N 800 2740 880 2740 {}
N 1640 2440 1640 2570 {}
N 1640 2630 1640 2680 {}
N 1640 2680 1640 2710 {}
N 1640 2680 1800 2680 {}
N 1800 2680 1800 2710 {}
N 1800 2680 1900 2680 {}
N 1640 2770 1640 2820 {}
N 1640 2820 1800 2820 {}
N 1800 2770 1800 2820 {}
N 1540 2820 1640 2820 {}
N 1800 2740 1880 2740 {}
N 2300 2440 2300 2610 {}
N 2300 2870 2300 2920 {}
N 2300 2670 2300 2740 {}
N 2300 2740 2300 2810 {}
N 2120 2440 2120 2630 {}
N 2120 2630 2120 2660 {}
N 2120 2850 2120 2920 {}
N 2120 2820 2120 2850 {}
N 2180 2740 2300 2740 {}
N 2160 2660 2180 2660 {}
N 2180 2660 2180 2740 {}
N 2180 2740 2180 2820 {}
N 2160 2820 2180 2820 {}
N 2120 2690 2120 2740 {}
N 2120 2740 2120 2790 {}
N 2040 2740 2120 2740 {}
N 160 3440 640 3440 {}
N 640 3440 1640 3440 {}
N 1640 3440 2700 3440 {}
N 380 3120 460 3120 {}
N 460 3120 640 3120 {}
N 640 3120 640 3150 {}
N 460 3120 460 3150 {}
N 640 3210 640 3240 {}
N 640 3240 640 3300 {}
N 640 3360 640 3440 {}
N 460 3210 460 3240 {}
N 460 3240 640 3240 {}
N 640 3240 760 3240 {}
N 460 3180 540 3180 {}
N 1380 3120 1460 3120 {}
N 1460 3120 1640 3120 {}
N 1640 3120 1640 3150 {}
N 1460 3120 1460 3150 {}
N 1640 3210 1640 3240 {}
N 1640 3240 1640 3300 {}
N 1640 3360 1640 3440 {}
N 1460 3210 1460 3240 {}
N 1460 3240 1640 3240 {}
N 1640 3240 1760 3240 {}
N 1460 3180 1540 3180 {}
C {lab_wire.sym} 440 190 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 300 0 0 {name=l2 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 520 300 2 0 {name=l3 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 880 140 0 0 {name=l4 sig_type=std_logic lab=vbpf}
C {lab_wire.sym} 920 220 0 0 {name=l5 sig_type=std_logic lab=dl}
C {lab_pin.sym} 880 300 0 0 {name=l6 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 1000 300 2 0 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 880 460 0 0 {name=l8 sig_type=std_logic lab=vbncf}
C {lab_pin.sym} 1000 460 2 0 {name=l9 sig_type=std_logic lab=avss}
C {lab_wire.sym} 660 540 0 0 {name=l10 sig_type=std_logic lab=fold}
C {lab_pin.sym} 880 620 0 0 {name=l11 sig_type=std_logic lab=vbnf}
C {lab_wire.sym} 1080 380 0 0 {name=l12 sig_type=std_logic lab=fco}
C {lab_pin.sym} 1620 140 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 160 1240 0 0 {name=l14 sig_type=std_logic lab=avss}
C {lab_wire.sym} 720 1000 0 0 {name=l15 sig_type=std_logic lab=swm}
C {lab_wire.sym} 820 920 0 0 {name=l16 sig_type=std_logic lab=gsw}
C {lab_pin.sym} 780 1120 0 0 {name=l17 sig_type=std_logic lab=fb_off}
C {lab_pin.sym} 900 1120 2 0 {name=l18 sig_type=std_logic lab=avss}
C {lab_pin.sym} 900 1180 2 0 {name=l19 sig_type=std_logic lab=vmid}
C {lab_wire.sym} 1160 1000 0 0 {name=l20 sig_type=std_logic lab=rsw}
C {lab_pin.sym} 1940 860 2 0 {name=l21 sig_type=std_logic lab=fco}
C {lab_pin.sym} 1260 930 0 0 {name=l22 sig_type=std_logic lab=st}
C {lab_pin.sym} 160 1320 0 0 {name=l23 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 160 1680 0 0 {name=l24 sig_type=std_logic lab=avss}
C {lab_wire.sym} 520 1500 0 0 {name=l25 sig_type=std_logic lab=fb_off}
C {lab_pin.sym} 940 1580 2 0 {name=l26 sig_type=std_logic lab=avss}
C {lab_pin.sym} 940 1630 2 0 {name=l27 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1360 1500 2 0 {name=l28 sig_type=std_logic lab=gsw}
C {lab_wire.sym} 1770 1500 0 0 {name=l29 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 160 1800 0 0 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 160 2280 0 0 {name=l31 sig_type=std_logic lab=avss}
C {lab_wire.sym} 640 2040 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 1040 2080 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 1040 1980 0 0 {name=l34 sig_type=std_logic lab=pcx}
C {lab_pin.sym} 1840 1900 0 0 {name=l35 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1960 2060 2 0 {name=l36 sig_type=std_logic lab=avss}
C {lab_wire.sym} 1880 1995 0 0 {name=l37 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 1880 2125 0 0 {name=l38 sig_type=std_logic lab=xbc}
C {lab_pin.sym} 160 2440 0 0 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 160 2920 0 0 {name=l40 sig_type=std_logic lab=avss}
C {lab_pin.sym} 900 2680 2 0 {name=l41 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 540 2820 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 760 2740 0 0 {name=l43 sig_type=std_logic lab=nt}
C {lab_pin.sym} 880 2740 2 0 {name=l44 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1900 2680 2 0 {name=l45 sig_type=std_logic lab=vcpf}
C {lab_pin.sym} 1540 2820 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1760 2740 0 0 {name=l47 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1880 2740 2 0 {name=l48 sig_type=std_logic lab=avdd}
C {lab_wire.sym} 2240 2740 0 0 {name=l49 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2040 2740 0 0 {name=l50 sig_type=std_logic lab=st}
C {lab_pin.sym} 160 3440 0 0 {name=l51 sig_type=std_logic lab=avss}
C {lab_pin.sym} 380 3120 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 760 3240 2 0 {name=l53 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 420 3180 0 0 {name=l54 sig_type=std_logic lab=st}
C {lab_pin.sym} 540 3180 2 0 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 3120 0 0 {name=l56 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1760 3240 2 0 {name=l57 sig_type=std_logic lab=vbncf}
C {lab_pin.sym} 1420 3180 0 0 {name=l58 sig_type=std_logic lab=st}
C {lab_pin.sym} 1540 3180 2 0 {name=l59 sig_type=std_logic lab=avss}
T {input, 600 uA, gm 4.3 mS} 560 90 0 0 0.25 0.25 {}
T {input cascode, keeps m1
gate-drain low when in rises} 560 250 0 0 0.25 0.25 {}
T {load source 100 uA,
ten units} 1040 90 0 0 0.25 0.25 {}
T {load cascode,
wide for headroom} 1040 250 0 0 0.25 0.25 {}
T {fold cascode 100 uA} 560 420 0 0 0.25 0.25 {}
T {fold sink 700 uA,
vov 0.26 v, 2100 um2} 560 580 0 0 0.25 0.25 {}
T {dominant pole, 0.6 pF,
 fast enough for 40 pF} 1320 530 0 0 0.25 0.25 {}
T {wire load} 1460 530 0 0 0.25 0.25 {}
T {follower source, 0.23 v
headroom at ss_cold} 1720 90 0 0 0.25 0.25 {}
T {follower 150 uA,
weak inversion,
well on source} 1720 400 0 0 0.25 0.25 {}
T {wire load} 1840 530 0 0 0.25 0.25 {}
T {wire load} 400 1140 0 0 0.25 0.25 {}
T {sw_f, isolated p-well,
body on source} 480 1075 0 0 0.25 0.25 {}
T {sw_f, isolated p-well,
body on source} 1060 1075 0 0 0.25 0.25 {}
T {middle node to vmid
while open} 560 1170 0 0 0.25 0.25 {}
T {r_f 2.0 meg at tt} 1460 975 0 0 0.25 0.25 {}
T {shorts r_f during start-up so
that in charges in microseconds,
isolated p-well} 1000 830 0 0 0.25 0.25 {}
T {fb_on inverter} 560 1380 0 0 0.25 0.25 {}
T {absorbs the kick of
fast fb_on edges} 620 1640 0 0 0.25 0.25 {}
T {gate to avdd when closed} 980 1380 0 0 0.25 0.25 {}
T {open gate goes to vmid,
not avss, so no device sees
more than 3.6 v with in at 4.4 v} 1020 1560 0 0 0.25 0.25 {}
T {holds gsw near the rails
while fb_off switches} 1280 1440 0 0 0.25 0.25 {}
T {vmid divider,
250 k each} 1700 1380 0 0 0.25 0.25 {}
T {vmid decoupling} 1580 1640 0 0 0.25 0.25 {}
T {bias diode 10 uA} 200 1850 0 0 0.25 0.25 {}
T {fold sink reference 20 uA} 740 1850 0 0 0.25 0.25 {}
T {two fold sink units} 740 2220 0 0 0.25 0.25 {}
T {cascode bias,
avdd less 1.25 v} 1120 1850 0 0 0.25 0.25 {}
T {fold cascode
reference 10 uA} 1980 1850 0 0 0.25 0.25 {}
T {fold cascode unit} 1980 2030 0 0 0.25 0.25 {}
T {fold node
at 0.45 v} 1740 2210 0 0 0.25 0.25 {}
T {mirror gates are filtered far below the shaper band because the mirrors multiply the reference noise by 35 and 10} 200 2380 0 0 0.25 0.25 {}
T {shorts the filter
during start-up} 840 2780 0 0 0.25 0.25 {}
T {shorts the filter
during start-up} 1840 2780 0 0 0.25 0.25 {}
T {start-up timer,
about 20 us} 2320 2780 0 0 0.25 0.25 {}
T {shorts the filter
during start-up} 340 3290 0 0 0.25 0.25 {}
T {20 pF plus the m3 gate} 660 3380 0 0 0.25 0.25 {}
T {shorts the filter
during start-up} 1340 3290 0 0 0.25 0.25 {}
