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
C {ipin.sym} 2900 -200 0 0 {name=p7 lab=vcl}
C {ipin.sym} 2900 -160 0 0 {name=p8 lab=rst}
C {ipin.sym} 2900 -120 0 0 {name=p9 lab=slow}
C {ipin.sym} 2900 -80 0 0 {name=p10 lab=aux_rst}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 140 0 0 {name=M1 l=1u w=960u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M2 l=0.5u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 620 0 0 {name=M3 l=3u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 460 0 0 {name=M4 l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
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
N 2900 0 4300 0 {}
C {lab_pin.sym} 2900 0 0 0 {name=l901 sig_type=std_logic lab=avdd}
N 2900 720 4300 720 {}
C {lab_pin.sym} 2900 720 0 0 {name=l903 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 140 0 0 {name=MX l=2u w=120u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3020 0 3020 110 {}
N 3020 110 3020 140 {}
C {lab_pin.sym} 2980 140 0 0 {name=l907 sig_type=std_logic lab=gx}
N 3020 170 3020 240 {}
N 3020 240 3020 270 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MC l=0.5u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 300 0 0 {name=l911 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 3020 330 2 0 {name=l912 sig_type=std_logic lab=fco}
N 3020 300 3080 300 {}
C {lab_pin.sym} 3080 300 2 0 {name=l914 sig_type=std_logic lab=avss}
C {lab_wire.sym} 3020 210 0 0 {name=l880 sig_type=std_logic lab=x}
C {sg13g2_pr/rhigh.sym} 2780 140 0 0 {name=RGX w=0.5e-6 l=500e-6 model=rhigh body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 110 2 0 {name=l917 sig_type=std_logic lab=gxd}
C {lab_pin.sym} 2780 170 2 0 {name=l918 sig_type=std_logic lab=gx}
C {sg13g2_pr/cap_cmim.sym} 2780 320 0 0 {name=CGX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2780 290 2 0 {name=l920 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2780 350 2 0 {name=l921 sig_type=std_logic lab=avdd}
N 3020 240 3420 240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 300 0 0 {name=MKN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 240 3420 270 {}
C {lab_pin.sym} 3380 300 0 0 {name=l925 sig_type=std_logic lab=en}
N 3420 300 3460 300 {}
C {lab_pin.sym} 3460 300 2 0 {name=l927 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 300 0 0 {name=MKP l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3420 240 3620 240 {}
N 3620 240 3620 270 {}
C {lab_pin.sym} 3580 300 0 0 {name=l931 sig_type=std_logic lab=enb}
N 3620 300 3660 300 {}
C {lab_pin.sym} 3660 300 2 0 {name=l933 sig_type=std_logic lab=avdd}
N 3420 330 3420 400 {}
N 3620 330 3620 400 {}
N 3420 400 3620 400 {}
N 3620 400 3820 400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 300 0 0 {name=MKD l=0.5u w=11u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3820 330 3820 400 {}
N 3820 270 3820 250 {}
N 3820 250 3880 250 {}
N 3880 250 3880 400 {}
N 3820 400 3880 400 {}
C {lab_pin.sym} 3780 300 0 0 {name=l944 sig_type=std_logic lab=en}
N 3820 300 3860 300 {}
C {lab_pin.sym} 3860 300 2 0 {name=l881 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 300 0 0 {name=MKE l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3880 400 4020 400 {}
N 4020 330 4020 400 {}
N 4020 270 4020 250 {}
N 4020 250 4080 250 {}
N 4080 250 4080 400 {}
N 4020 400 4080 400 {}
C {lab_pin.sym} 3980 300 0 0 {name=l954 sig_type=std_logic lab=enb}
N 4020 300 4060 300 {}
C {lab_pin.sym} 4060 300 2 0 {name=l882 sig_type=std_logic lab=avss}
C {lab_wire.sym} 3720 400 0 0 {name=l883 sig_type=std_logic lab=fs}
C {sg13g2_pr/cap_cmim.sym} 3520 560 0 0 {name=CS model=cap_cmim w=85e-6 l=85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 530 2 0 {name=l959 sig_type=std_logic lab=in}
N 3520 590 3520 640 {}
C {lab_pin.sym} 3520 640 2 0 {name=l961 sig_type=std_logic lab=fs}
C {sg13g2_pr/cap_cpara.sym} 3200 440 0 0 {name=CP4 model=cparasitic C=30f spiceprefix=X}
N 3200 240 3200 410 {}
N 3200 470 3200 720 {}
C {sg13g2_pr/cap_cpara.sym} 3960 560 0 0 {name=CP5 model=cparasitic C=80f spiceprefix=X}
N 3880 400 3960 400 {}
N 3960 400 3960 530 {}
N 3960 590 3960 720 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1000 0 0 {name=L1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1000 0 0 {name=l970 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3020 970 2 0 {name=l971 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3020 1030 2 0 {name=l972 sig_type=std_logic lab=rstb}
N 3020 1000 3060 1000 {}
C {lab_pin.sym} 3060 1000 2 0 {name=l974 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1160 0 0 {name=L1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1160 0 0 {name=l976 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3020 1130 2 0 {name=l977 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3020 1190 2 0 {name=l978 sig_type=std_logic lab=avss}
N 3020 1160 3060 1160 {}
C {lab_pin.sym} 3060 1160 2 0 {name=l980 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1000 0 0 {name=L2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 1000 0 0 {name=l982 sig_type=std_logic lab=slow}
C {lab_pin.sym} 3220 970 2 0 {name=l983 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3220 1030 2 0 {name=l984 sig_type=std_logic lab=slowb}
N 3220 1000 3260 1000 {}
C {lab_pin.sym} 3260 1000 2 0 {name=l986 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1160 0 0 {name=L2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1160 0 0 {name=l988 sig_type=std_logic lab=slow}
C {lab_pin.sym} 3220 1130 2 0 {name=l989 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 3220 1190 2 0 {name=l990 sig_type=std_logic lab=avss}
N 3220 1160 3260 1160 {}
C {lab_pin.sym} 3260 1160 2 0 {name=l992 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 1000 0 0 {name=L3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1000 0 0 {name=l994 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3420 970 2 0 {name=l995 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3420 1030 2 0 {name=l996 sig_type=std_logic lab=l3_s}
N 3420 1000 3460 1000 {}
C {lab_pin.sym} 3460 1000 2 0 {name=l998 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 1120 0 0 {name=L3Q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1120 0 0 {name=l1000 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 3420 1090 2 0 {name=l1001 sig_type=std_logic lab=l3_s}
C {lab_pin.sym} 3420 1150 2 0 {name=l1002 sig_type=std_logic lab=setd}
N 3420 1120 3460 1120 {}
C {lab_pin.sym} 3460 1120 2 0 {name=l1004 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1260 0 0 {name=L3N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1260 0 0 {name=l1006 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3420 1230 2 0 {name=l1007 sig_type=std_logic lab=setd}
C {lab_pin.sym} 3420 1290 2 0 {name=l1008 sig_type=std_logic lab=avss}
N 3420 1260 3460 1260 {}
C {lab_pin.sym} 3460 1260 2 0 {name=l1010 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1400 0 0 {name=L3M l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1400 0 0 {name=l1012 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 3420 1370 2 0 {name=l1013 sig_type=std_logic lab=setd}
C {lab_pin.sym} 3420 1430 2 0 {name=l1014 sig_type=std_logic lab=avss}
N 3420 1400 3460 1400 {}
C {lab_pin.sym} 3460 1400 2 0 {name=l1016 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1000 0 0 {name=L4P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1000 0 0 {name=l1018 sig_type=std_logic lab=aux_rst}
C {lab_pin.sym} 3620 970 2 0 {name=l1019 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3620 1030 2 0 {name=l1020 sig_type=std_logic lab=l4_s}
N 3620 1000 3660 1000 {}
C {lab_pin.sym} 3660 1000 2 0 {name=l1022 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1120 0 0 {name=L4Q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1120 0 0 {name=l1024 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 3620 1090 2 0 {name=l1025 sig_type=std_logic lab=l4_s}
C {lab_pin.sym} 3620 1150 2 0 {name=l1026 sig_type=std_logic lab=done}
N 3620 1120 3660 1120 {}
C {lab_pin.sym} 3660 1120 2 0 {name=l1028 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1260 0 0 {name=L4N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1260 0 0 {name=l1030 sig_type=std_logic lab=aux_rst}
C {lab_pin.sym} 3620 1230 2 0 {name=l1031 sig_type=std_logic lab=done}
C {lab_pin.sym} 3620 1290 2 0 {name=l1032 sig_type=std_logic lab=avss}
N 3620 1260 3660 1260 {}
C {lab_pin.sym} 3660 1260 2 0 {name=l1034 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1400 0 0 {name=L4M l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1400 0 0 {name=l1036 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 3620 1370 2 0 {name=l1037 sig_type=std_logic lab=done}
C {lab_pin.sym} 3620 1430 2 0 {name=l1038 sig_type=std_logic lab=avss}
N 3620 1400 3660 1400 {}
C {lab_pin.sym} 3660 1400 2 0 {name=l1040 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1000 0 0 {name=L5P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 1000 0 0 {name=l1042 sig_type=std_logic lab=setd}
C {lab_pin.sym} 3820 970 2 0 {name=l1043 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3820 1030 2 0 {name=l1044 sig_type=std_logic lab=l5_s}
N 3820 1000 3860 1000 {}
C {lab_pin.sym} 3860 1000 2 0 {name=l1046 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1120 0 0 {name=L5Q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 1120 0 0 {name=l1048 sig_type=std_logic lab=done}
C {lab_pin.sym} 3820 1090 2 0 {name=l1049 sig_type=std_logic lab=l5_s}
C {lab_pin.sym} 3820 1150 2 0 {name=l1050 sig_type=std_logic lab=doneb}
N 3820 1120 3860 1120 {}
C {lab_pin.sym} 3860 1120 2 0 {name=l1052 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1260 0 0 {name=L5N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 1260 0 0 {name=l1054 sig_type=std_logic lab=setd}
C {lab_pin.sym} 3820 1230 2 0 {name=l1055 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 3820 1290 2 0 {name=l1056 sig_type=std_logic lab=avss}
N 3820 1260 3860 1260 {}
C {lab_pin.sym} 3860 1260 2 0 {name=l1058 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 1400 0 0 {name=L5M l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 1400 0 0 {name=l1060 sig_type=std_logic lab=done}
C {lab_pin.sym} 3820 1370 2 0 {name=l1061 sig_type=std_logic lab=doneb}
C {lab_pin.sym} 3820 1430 2 0 {name=l1062 sig_type=std_logic lab=avss}
N 3820 1400 3860 1400 {}
C {lab_pin.sym} 3860 1400 2 0 {name=l1064 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1000 0 0 {name=L6P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 1000 0 0 {name=l1066 sig_type=std_logic lab=aux_rst}
C {lab_pin.sym} 4020 970 2 0 {name=l1067 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4020 1030 2 0 {name=l1068 sig_type=std_logic lab=l6_s}
N 4020 1000 4060 1000 {}
C {lab_pin.sym} 4060 1000 2 0 {name=l1070 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1120 0 0 {name=L6Q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 1120 0 0 {name=l1072 sig_type=std_logic lab=done}
C {lab_pin.sym} 4020 1090 2 0 {name=l1073 sig_type=std_logic lab=l6_s}
C {lab_pin.sym} 4020 1150 2 0 {name=l1074 sig_type=std_logic lab=encore}
N 4020 1120 4060 1120 {}
C {lab_pin.sym} 4060 1120 2 0 {name=l1076 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1260 0 0 {name=L6N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1260 0 0 {name=l1078 sig_type=std_logic lab=aux_rst}
C {lab_pin.sym} 4020 1230 2 0 {name=l1079 sig_type=std_logic lab=encore}
C {lab_pin.sym} 4020 1290 2 0 {name=l1080 sig_type=std_logic lab=avss}
N 4020 1260 4060 1260 {}
C {lab_pin.sym} 4060 1260 2 0 {name=l1082 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1400 0 0 {name=L6M l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1400 0 0 {name=l1084 sig_type=std_logic lab=done}
C {lab_pin.sym} 4020 1370 2 0 {name=l1085 sig_type=std_logic lab=encore}
C {lab_pin.sym} 4020 1430 2 0 {name=l1086 sig_type=std_logic lab=avss}
N 4020 1400 4060 1400 {}
C {lab_pin.sym} 4060 1400 2 0 {name=l1088 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1000 0 0 {name=L7P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 1000 0 0 {name=l1090 sig_type=std_logic lab=encore}
C {lab_pin.sym} 4220 970 2 0 {name=l1091 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4220 1030 2 0 {name=l1092 sig_type=std_logic lab=l7_s}
N 4220 1000 4260 1000 {}
C {lab_pin.sym} 4260 1000 2 0 {name=l1094 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1120 0 0 {name=L7Q l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 1120 0 0 {name=l1096 sig_type=std_logic lab=st}
C {lab_pin.sym} 4220 1090 2 0 {name=l1097 sig_type=std_logic lab=l7_s}
C {lab_pin.sym} 4220 1150 2 0 {name=l1098 sig_type=std_logic lab=enb}
N 4220 1120 4260 1120 {}
C {lab_pin.sym} 4260 1120 2 0 {name=l1100 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1260 0 0 {name=L7N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1260 0 0 {name=l1102 sig_type=std_logic lab=encore}
C {lab_pin.sym} 4220 1230 2 0 {name=l1103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4220 1290 2 0 {name=l1104 sig_type=std_logic lab=avss}
N 4220 1260 4260 1260 {}
C {lab_pin.sym} 4260 1260 2 0 {name=l1106 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1400 0 0 {name=L7M l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1400 0 0 {name=l1108 sig_type=std_logic lab=st}
C {lab_pin.sym} 4220 1370 2 0 {name=l1109 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4220 1430 2 0 {name=l1110 sig_type=std_logic lab=avss}
N 4220 1400 4260 1400 {}
C {lab_pin.sym} 4260 1400 2 0 {name=l1112 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 1000 0 0 {name=L8P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 1000 0 0 {name=l1114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4420 970 2 0 {name=l1115 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 4420 1030 2 0 {name=l1116 sig_type=std_logic lab=en}
N 4420 1000 4460 1000 {}
C {lab_pin.sym} 4460 1000 2 0 {name=l1118 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1160 0 0 {name=L8N l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 1160 0 0 {name=l1120 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4420 1130 2 0 {name=l1121 sig_type=std_logic lab=en}
C {lab_pin.sym} 4420 1190 2 0 {name=l1122 sig_type=std_logic lab=avss}
N 4420 1160 4460 1160 {}
C {lab_pin.sym} 4460 1160 2 0 {name=l1124 sig_type=std_logic lab=avss}
T {input 600 uA, vov 0.17 v: gm and
gate area for the series noise} 480 80 0 0 0.2 0.2 {}
T {input cascode, keeps the
m1 gate-drain voltage low} 480 280 0 0 0.2 0.2 {}
T {fold sink 400 uA,
vov 0.2 v, 1200 um2
for its 1/f noise} 960 600 0 0 0.2 0.2 {}
T {fold cascode, wide: at the event's
peak it carries 0.9 mA with the fold
node above 0.2 v} 960 440 0 0 0.2 0.2 {}
T {load cascode,
wide for headroom} 960 260 0 0 0.2 0.2 {}
T {load source 100 uA} 960 80 0 0 0.2 0.2 {}
T {follower 150 uA, weak
inversion, well on source} 1700 440 0 0 0.2 0.2 {}
T {follower source, 0.23 v
headroom at ss_cold} 1700 80 0 0 0.2 0.2 {}
T {dominant pole 0.6 pF,
fast enough for 40 pF} 1150 520 0 0 0.2 0.2 {}
T {r_f 2.0 meg at tt} 1460 970 0 0 0.2 0.2 {}
T {sw_f, isolated p-well,
body on source} 980 1030 0 0 0.2 0.2 {}
T {sw_f, isolated p-well,
body on source} 560 1030 0 0 0.2 0.2 {}
T {holds the middle node
at vmid while open} 860 1150 0 0 0.2 0.2 {}
T {gate to avdd when closed} 900 1370 0 0 0.2 0.2 {}
T {holds gsw near the rails
while fb_off switches} 1280 1640 0 0 0.2 0.2 {}
T {open gate to vmid, so no
device sees over 3.6 v
if in rises above avdd} 900 1600 0 0 0.2 0.2 {}
T {fb_on inverter} 480 1370 0 0 0.2 0.2 {}
T {absorbs the kick of
fast fb_on edges} 620 1640 0 0 0.2 0.2 {}
T {fb_on inverter} 480 1600 0 0 0.2 0.2 {}
T {vmid divider, 250 k} 1860 1360 0 0 0.2 0.2 {}
T {vmid divider, 250 k} 1860 1640 0 0 0.2 0.2 {}
T {vmid decoupling} 1660 1650 0 0 0.2 0.2 {}
T {bias diode 10 uA} 270 1840 0 0 0.2 0.2 {}
T {fold sink reference 20 uA} 680 1840 0 0 0.2 0.2 {}
T {fold sink diode} 470 2210 0 0 0.2 0.2 {}
T {fold cascode
reference 10 uA} 1920 1840 0 0 0.2 0.2 {}
T {fold cascode diode} 1920 2060 0 0 0.2 0.2 {}
T {fold node at 0.45 v} 1900 2230 0 0 0.2 0.2 {}
T {cascode bias diode,
avdd less 1.25 v} 1080 1840 0 0 0.2 0.2 {}
T {drops the cascode bias
below the diode} 1070 2020 0 0 0.2 0.2 {}
T {cascode bias sink} 1080 2200 0 0 0.2 0.2 {}
T {shorts rfn during start-up} 380 3220 0 0 0.2 0.2 {}
T {fold sink gate filter, 16 meg:
the mirror gains the reference
noise by 50} 670 3160 0 0 0.2 0.2 {}
T {20 pF plus the m3 gate} 660 3370 0 0 0.2 0.2 {}
T {shorts rfp during start-up} 720 2780 0 0 0.2 0.2 {}
T {load gate filter, 16 meg:
the mirror gains the
reference noise by 10} 380 2720 0 0 0.2 0.2 {}
T {load gate filter cap} 440 2540 0 0 0.2 0.2 {}
T {shorts r_f during start-up so
that in charges in microseconds,
isolated p-well} 1220 820 0 0 0.2 0.2 {}
T {start-up timer,
about 20 us} 2320 2600 0 0 0.2 0.2 {}
T {timer capacitor} 2320 2880 0 0 0.2 0.2 {}
T {timer threshold,
long gates} 1940 2620 0 0 0.2 0.2 {}
T {timer threshold,
long gates} 1940 2840 0 0 0.2 0.2 {}
T {cascode gate filter, 6 meg} 1380 2720 0 0 0.2 0.2 {}
T {cascode gate filter cap} 1410 2540 0 0 0.2 0.2 {}
T {shorts rfc during start-up} 1720 2780 0 0 0.2 0.2 {}
T {fold cascode gate filter, 6 meg} 1670 3160 0 0 0.2 0.2 {}
T {fold cascode gate filter cap} 1660 3370 0 0 0.2 0.2 {}
T {shorts rfb during start-up} 1380 3220 0 0 0.2 0.2 {}
T {wire load} 280 1140 0 0 0.2 0.2 {}
T {wire load} 1460 520 0 0 0.2 0.2 {}
T {wire load} 1840 520 0 0 0.2 0.2 {}
T {lift 15 uA: sources what sink 1
drains while c_s gives back, with
5 uA left for the clamp; each uA
more lifts the held in by 0.1 mv;
vov 0.15 v, so it stays a source until
x is near avdd and brings x back
before the slow phase opens the switch} 3100 90 0 0 0.2 0.2 {}
T {clamp: conducts by itself once
fco falls to vcl less its vgs,
csp_out 0.13 to 0.18 v under v_th1;
100 um puts its source pole
near 100 mhz} 3100 290 0 0 0.2 0.2 {}
T {keeps the 2 v swing
of x off gxd} 2640 200 0 0 0.2 0.2 {}
T {lift gate filter} 2640 380 0 0 0.2 0.2 {}
T {far plate switch: closed from the
arm to the slow phase of the reset,
so both of its steps land in one
reset; pmos for x near avdd} 3380 140 0 0 0.2 0.2 {}
T {dummies: take back the
switch's charge as it opens; the
pmos dummy at 0.55 of the switch
leaves the plate within 0.2 mv
after an arm at every corner} 3780 140 0 0 0.2 0.2 {}
T {c_s 10.8 pF, top plate on in:
19 pC over the 1.5 v that x
falls from avdd at ss_cold} 3560 520 0 0 0.2 0.2 {}
T {wire load} 3220 460 0 0 0.2 0.2 {}
T {bottom plate and wire} 3980 580 0 0 0.2 0.2 {}
T {inverters} 3000 880 0 0 0.2 0.2 {}
T {slow phase of a reset} 3400 880 0 0 0.2 0.2 {}
T {done: set in the slow phase,
cleared when busy ends} 3600 880 0 0 0.2 0.2 {}
T {closed while busy and not done,
or while the start-up timer runs,
which sets the far plate at power-up} 4000 880 0 0 0.2 0.2 {}
T {en} 4400 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 620 0 0 {name=MNH l=0.5u w=2000u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 590 2 0 {name=l2001 sig_type=std_logic lab=fold}
C {lab_pin.sym} 5180 620 0 0 {name=l2002 sig_type=std_logic lab=gn}
C {lab_pin.sym} 5220 650 2 0 {name=l2003 sig_type=std_logic lab=avss}
N 5220 620 5260 620 {}
C {lab_pin.sym} 5260 620 2 0 {name=l2004 sig_type=std_logic lab=avss}
T {nmos half: its gate follows in through ccn,
so its current rises as the event's peak
turns m1 off (0.26 to 0.76 mA at 40 pF, tt);
300 uA of the fold node's 700 uA at rest} 5280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 400 0 0 {name=CCN model=cap_cmim w=103e-6 l=103e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 370 2 0 {name=l2005 sig_type=std_logic lab=amp_in}
C {lab_pin.sym} 5000 430 2 0 {name=l2006 sig_type=std_logic lab=gn}
T {coupling 16 pf, over 5 times
the half's 2.5 pf gate} 5060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4900 560 0 0 {name=CP6 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 4900 530 2 0 {name=l2007 sig_type=std_logic lab=gn}
C {lab_pin.sym} 4900 590 2 0 {name=l2008 sig_type=std_logic lab=avss}
T {wire load and
ccn's bottom plate} 4700 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5000 800 0 0 {name=RBN w=0.5e-6 l=15450e-6 model=rhigh body=avss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 770 2 0 {name=l2009 sig_type=std_logic lab=gn}
C {lab_pin.sym} 5000 830 2 0 {name=l2010 sig_type=std_logic lab=vbr}
T {bias from the replica, 50 meg, 25 r_f:
its noise reaches in through ccn and
through the half's gm; corner 0.3 khz} 5060 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 800 0 0 {name=MHR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 770 2 0 {name=l2011 sig_type=std_logic lab=gn}
C {lab_pin.sym} 5380 800 0 0 {name=l2012 sig_type=std_logic lab=st}
C {lab_pin.sym} 5420 830 2 0 {name=l2013 sig_type=std_logic lab=vbr}
N 5420 800 5460 800 {}
C {lab_pin.sym} 5460 800 2 0 {name=l2014 sig_type=std_logic lab=avss}
T {shorts rbn during start-up} 5480 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 960 0 0 {name=MRN l=0.5u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 930 2 0 {name=l2015 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 5780 960 0 0 {name=l2016 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 5820 990 2 0 {name=l2017 sig_type=std_logic lab=avss}
N 5820 960 5860 960 {}
C {lab_pin.sym} 5860 960 2 0 {name=l2018 sig_type=std_logic lab=avss}
T {replica of the half,
one 50th: 6 uA} 5880 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 760 0 0 {name=MRP l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 790 2 0 {name=l2019 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 5780 760 0 0 {name=l2020 sig_type=std_logic lab=ib}
C {lab_pin.sym} 5820 730 2 0 {name=l2021 sig_type=std_logic lab=avdd}
N 5820 760 5860 760 {}
C {lab_pin.sym} 5860 760 2 0 {name=l2022 sig_type=std_logic lab=avdd}
T {replica current 6 uA
from the bias diode} 5880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4300 560 0 0 {name=RK w=0.5e-6 l=7400e-6 model=rhigh body=avss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 4300 530 2 0 {name=l2023 sig_type=std_logic lab=fs}
C {lab_pin.sym} 4300 590 2 0 {name=l2024 sig_type=std_logic lab=x}
T {keeper 24 meg, 12 r_f: holds the far
plate at x's rest against leakage
while the switch is open; 1/(2 pi f c_s)
is 92 k at 160 khz, far below it} 4340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 140 0 0 {name=MXD l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 2 0 {name=l2101 sig_type=std_logic lab=gxd}
C {lab_pin.sym} 2380 140 0 0 {name=l2102 sig_type=std_logic lab=gxd}
C {lab_pin.sym} 2420 110 2 0 {name=l2103 sig_type=std_logic lab=avdd}
N 2420 140 2460 140 {}
C {lab_pin.sym} 2460 140 2 0 {name=l2104 sig_type=std_logic lab=avdd}
T {lift bias diode, 10 uA at vov 0.15 v:
four times the ib diode's w/l} 2200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MXS l=3u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 2 0 {name=l2105 sig_type=std_logic lab=gxd}
C {lab_pin.sym} 2380 400 0 0 {name=l2106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 430 2 0 {name=l2107 sig_type=std_logic lab=avss}
N 2420 400 2460 400 {}
C {lab_pin.sym} 2460 400 2 0 {name=l2108 sig_type=std_logic lab=avss}
T {lift reference 10 uA
from the fold sink diode} 2200 460 0 0 0.2 0.2 {}
