v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1900 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1900 -100 0 0 {name=p3 lab=EN}
C {ipin.sym} 220 -280 0 0 {name=p4 lab=VREF}
C {ipin.sym} -1400 -100 0 0 {name=p5 lab=TRIM[4:0]}
C {opin.sym} 2780 -100 0 0 {name=p6 lab=IREF}
C {opin.sym} 2980 -100 0 0 {name=p7 lab=ICASC}
C {opin.sym} 3180 -100 0 0 {name=p8 lab=IBIAS}
N -1900 -500 3200 -500 {}
N -1900 300 1480 300 {}
N -1580 -190 -1580 -500 {}
N -1580 -10 -1580 300 {}
N -1580 -130 -1580 -70 {}
N -1580 -100 -1540 -100 {}
N -1540 -100 -1540 -250 {}
N -1540 -250 -1520 -250 {}
N -1620 -160 -1640 -160 {}
N -1640 -160 -1640 -40 {}
N -1640 -40 -1620 -40 {}
N -1900 -100 -1640 -100 {}
N -1230 -190 -1230 -500 {}
N -1230 -10 -1230 300 {}
N -1230 -130 -1230 -70 {}
N -1230 -100 -1190 -100 {}
N -1190 -100 -1190 -250 {}
N -1190 -250 -1170 -250 {}
N -1270 -160 -1290 -160 {}
N -1290 -160 -1290 -40 {}
N -1290 -40 -1270 -40 {}
N -1400 -100 -1290 -100 {}
N -980 -470 -980 -500 {}
N -1020 -440 -1040 -440 {}
N -980 180 -980 300 {}
N -980 -410 -980 120 {}
N -980 60 -900 60 {}
N -900 60 -900 150 {}
N -760 180 -760 300 {}
N -940 150 -800 150 {}
N -760 -470 -760 -500 {}
N -760 -410 -760 120 {}
N -800 -440 -820 -440 {}
N -820 -440 -820 -380 {}
N -820 -380 -760 -380 {}
N -870 150 -870 90 {}
N -870 90 -420 90 {}
N -560 90 -560 150 {}
N -560 150 -540 150 {}
N -500 180 -500 210 {}
N -500 270 -500 300 {}
N -520 240 -520 300 {}
N -500 -470 -500 -500 {}
N -500 -410 -500 120 {}
N -540 -440 -560 -440 {}
N -560 -440 -560 -380 {}
N -560 -380 -500 -380 {}
N -360 -470 -360 -500 {}
N -360 180 -360 300 {}
N -360 -410 -360 120 {}
N -420 90 -420 150 {}
N -420 150 -400 150 {}
N -220 180 -220 300 {}
N -220 120 -220 30 {}
N -220 30 -360 30 {}
N -360 -100 -160 -100 {}
N -120 -70 -120 300 {}
N -120 -130 -120 -180 {}
N 40 -470 40 -500 {}
N 40 -410 40 -340 {}
N 40 180 40 300 {}
N 40 120 40 60 {}
N 420 -470 420 -500 {}
N 380 -440 360 -440 {}
N 420 -410 420 -340 {}
N 320 -310 320 -340 {}
N 320 -340 420 -340 {}
N 520 -310 520 -340 {}
N 520 -340 420 -340 {}
N 280 -280 220 -280 {}
N 560 -280 600 -280 {}
N 320 180 320 300 {}
N 520 180 520 300 {}
N 320 -250 320 120 {}
N 520 -250 520 120 {}
N 360 150 480 150 {}
N 320 60 420 60 {}
N 420 60 420 150 {}
N 520 -180 580 -180 {}
N 610 -160 610 -130 {}
N 640 -180 740 -180 {}
N 800 -180 1060 -180 {}
N 900 -140 900 -180 {}
N 1060 -140 1060 -180 {}
N 900 -80 900 -50 {}
N 1060 -80 1060 -50 {}
N 900 -50 1120 -50 {}
N 1120 -470 1120 -500 {}
N 1080 -440 1060 -440 {}
N 1120 180 1120 300 {}
N 1120 -410 1120 120 {}
N 520 30 1060 30 {}
N 1060 30 1060 150 {}
N 1060 150 1080 150 {}
N 1260 -470 1260 -500 {}
N 1260 -410 1260 -360 {}
N 1120 0 1340 0 {}
N 1340 0 1340 90 {}
N 1340 150 1340 300 {}
N 1120 -360 3080 -360 {}
N 1500 -470 1500 -500 {}
N 1460 -440 1440 -440 {}
N 1440 -440 1440 -360 {}
N 1500 -410 1500 -280 {}
N 1500 -280 1500 -270 {}
N 1500 -210 1500 -200 {}
N 1500 -200 1500 -190 {}
N 1500 -130 1500 -120 {}
N 1500 -120 1500 -110 {}
N 1500 -50 1500 -40 {}
N 1500 -40 1500 -30 {}
N 1500 30 1500 40 {}
N 1500 40 1500 50 {}
N 1500 110 1500 120 {}
N 1500 120 1500 130 {}
N 1500 190 1500 200 {}
N 1500 200 1500 210 {}
N 1500 270 1500 280 {}
N 1500 280 1500 290 {}
N 1500 350 1500 360 {}
N 1500 360 1500 370 {}
N 1500 430 1500 440 {}
N 1500 440 1500 450 {}
N 1500 510 1500 520 {}
N 1500 520 1500 530 {}
N 1500 590 1500 600 {}
N 1500 600 1500 610 {}
N 1500 670 1500 680 {}
N 1500 680 1500 690 {}
N 1500 750 1500 760 {}
N 1500 760 1500 770 {}
N 1500 830 1500 840 {}
N 1500 840 1500 850 {}
N 1500 910 1500 920 {}
N 1500 920 1500 930 {}
N 1500 990 1500 1000 {}
N 1500 1000 1500 1010 {}
N 1500 1070 1500 1080 {}
N 1500 1080 1500 1090 {}
N 1500 1150 1500 1160 {}
N 1500 1160 1500 1170 {}
N 1500 1230 1500 1240 {}
N 1500 1240 1500 1250 {}
N 1500 1310 1500 1320 {}
N 1500 1320 1500 1330 {}
N 1500 1390 1500 1400 {}
N 1500 1400 1500 1410 {}
N 1500 1470 1500 1480 {}
N 1500 1480 1500 1490 {}
N 1500 1550 1500 1560 {}
N 1500 1560 1500 1570 {}
N 1500 1630 1500 1640 {}
N 1500 1640 1500 1650 {}
N 1500 1710 1500 1720 {}
N 1500 1720 1500 1730 {}
N 1500 1790 1500 1800 {}
N 1500 1800 1500 1810 {}
N 1500 1870 1500 1880 {}
N 1500 1880 1500 1890 {}
N 1500 1950 1500 1960 {}
N 1500 1960 1500 1970 {}
N 1500 2030 1500 2040 {}
N 1500 2040 1500 2050 {}
N 1500 2110 1500 2120 {}
N 1500 2120 1500 2130 {}
N 1500 2190 1500 2200 {}
N 1500 2200 1500 2210 {}
N 1500 2270 1500 2280 {}
N 1500 2280 1500 2290 {}
N 1500 2350 1500 2360 {}
N 1500 2360 1500 2370 {}
N 1500 2430 1500 2440 {}
N 1500 2440 1500 2450 {}
N 1500 2510 1500 2520 {}
N 1480 -240 1480 -160 {}
N 1480 -160 1480 -80 {}
N 1480 -80 1480 0 {}
N 1480 0 1480 80 {}
N 1480 80 1480 160 {}
N 1480 160 1480 240 {}
N 1480 240 1480 320 {}
N 1480 320 1480 400 {}
N 1480 400 1480 480 {}
N 1480 480 1480 560 {}
N 1480 560 1480 640 {}
N 1480 640 1480 720 {}
N 1480 720 1480 800 {}
N 1480 800 1480 880 {}
N 1480 880 1480 960 {}
N 1480 960 1480 1040 {}
N 1480 1040 1480 1120 {}
N 1480 1120 1480 1200 {}
N 1480 1200 1480 1280 {}
N 1480 1280 1480 1360 {}
N 1480 1360 1480 1440 {}
N 1480 1440 1480 1520 {}
N 1480 1520 1480 1600 {}
N 1480 1600 1480 1680 {}
N 1480 1680 1480 1760 {}
N 1480 1760 1480 1840 {}
N 1480 1840 1480 1920 {}
N 1480 1920 1480 2000 {}
N 1480 2000 1480 2080 {}
N 1480 2080 1480 2160 {}
N 1480 2160 1480 2240 {}
N 1480 2240 1480 2320 {}
N 1480 2320 1480 2400 {}
N 1480 2400 1480 2480 {}
N 1480 2480 1480 2520 {}
N 1480 2520 1500 2520 {}
N 1480 2520 1480 2560 {}
N 1500 -280 1770 -280 {}
N 1830 -280 1860 -280 {}
N 1500 -200 1770 -200 {}
N 1830 -200 1860 -200 {}
N 1500 -120 1770 -120 {}
N 1830 -120 1860 -120 {}
N 1500 -40 1770 -40 {}
N 1830 -40 1860 -40 {}
N 1500 40 1770 40 {}
N 1830 40 1860 40 {}
N 1500 120 1770 120 {}
N 1830 120 1860 120 {}
N 1500 200 1770 200 {}
N 1830 200 1860 200 {}
N 1500 280 1770 280 {}
N 1830 280 1860 280 {}
N 1500 360 1770 360 {}
N 1830 360 1860 360 {}
N 1500 440 1770 440 {}
N 1830 440 1860 440 {}
N 1500 520 1770 520 {}
N 1830 520 1860 520 {}
N 1500 600 1770 600 {}
N 1830 600 1860 600 {}
N 1500 680 1770 680 {}
N 1830 680 1860 680 {}
N 1500 760 1770 760 {}
N 1830 760 1860 760 {}
N 1500 840 1770 840 {}
N 1830 840 1860 840 {}
N 1500 920 1770 920 {}
N 1830 920 1860 920 {}
N 1500 1000 1770 1000 {}
N 1830 1000 1860 1000 {}
N 1500 1080 1770 1080 {}
N 1830 1080 1860 1080 {}
N 1500 1160 1770 1160 {}
N 1830 1160 1860 1160 {}
N 1500 1240 1770 1240 {}
N 1830 1240 1860 1240 {}
N 1500 1320 1770 1320 {}
N 1830 1320 1860 1320 {}
N 1500 1400 1770 1400 {}
N 1830 1400 1860 1400 {}
N 1500 1480 1770 1480 {}
N 1830 1480 1860 1480 {}
N 1500 1560 1770 1560 {}
N 1830 1560 1860 1560 {}
N 1500 1640 1770 1640 {}
N 1830 1640 1860 1640 {}
N 1500 1720 1770 1720 {}
N 1830 1720 1860 1720 {}
N 1500 1800 1770 1800 {}
N 1830 1800 1860 1800 {}
N 1500 1880 1770 1880 {}
N 1830 1880 1860 1880 {}
N 1500 1960 1770 1960 {}
N 1830 1960 1860 1960 {}
N 1500 2040 1770 2040 {}
N 1830 2040 1860 2040 {}
N 1500 2120 1770 2120 {}
N 1830 2120 1860 2120 {}
N 1500 2200 1770 2200 {}
N 1830 2200 1860 2200 {}
N 1860 -280 1860 -240 {}
N 1860 -240 1860 -200 {}
N 1860 -240 1940 -240 {}
N 1860 -120 1860 -80 {}
N 1860 -80 1860 -40 {}
N 1860 -80 1940 -80 {}
N 1860 40 1860 80 {}
N 1860 80 1860 120 {}
N 1860 80 1940 80 {}
N 1860 200 1860 240 {}
N 1860 240 1860 280 {}
N 1860 240 1940 240 {}
N 1860 360 1860 400 {}
N 1860 400 1860 440 {}
N 1860 400 1940 400 {}
N 1860 520 1860 560 {}
N 1860 560 1860 600 {}
N 1860 560 1940 560 {}
N 1860 680 1860 720 {}
N 1860 720 1860 760 {}
N 1860 720 1940 720 {}
N 1860 840 1860 880 {}
N 1860 880 1860 920 {}
N 1860 880 1940 880 {}
N 1860 1000 1860 1040 {}
N 1860 1040 1860 1080 {}
N 1860 1040 1940 1040 {}
N 1860 1160 1860 1200 {}
N 1860 1200 1860 1240 {}
N 1860 1200 1940 1200 {}
N 1860 1320 1860 1360 {}
N 1860 1360 1860 1400 {}
N 1860 1360 1940 1360 {}
N 1860 1480 1860 1520 {}
N 1860 1520 1860 1560 {}
N 1860 1520 1940 1520 {}
N 1860 1640 1860 1680 {}
N 1860 1680 1860 1720 {}
N 1860 1680 1940 1680 {}
N 1860 1800 1860 1840 {}
N 1860 1840 1860 1880 {}
N 1860 1840 1940 1840 {}
N 1860 1960 1860 2000 {}
N 1860 2000 1860 2040 {}
N 1860 2000 1940 2000 {}
N 1860 2120 1860 2160 {}
N 1860 2160 1860 2200 {}
N 1860 2160 1940 2160 {}
N 2000 -240 2030 -240 {}
N 2000 -80 2030 -80 {}
N 2000 80 2030 80 {}
N 2000 240 2030 240 {}
N 2000 400 2030 400 {}
N 2000 560 2030 560 {}
N 2000 720 2030 720 {}
N 2000 880 2030 880 {}
N 2000 1040 2030 1040 {}
N 2000 1200 2030 1200 {}
N 2000 1360 2030 1360 {}
N 2000 1520 2030 1520 {}
N 2000 1680 2030 1680 {}
N 2000 1840 2030 1840 {}
N 2000 2000 2030 2000 {}
N 2000 2160 2030 2160 {}
N 2030 -240 2030 -160 {}
N 2030 -160 2030 -80 {}
N 2030 -160 2110 -160 {}
N 2030 80 2030 160 {}
N 2030 160 2030 240 {}
N 2030 160 2110 160 {}
N 2030 400 2030 480 {}
N 2030 480 2030 560 {}
N 2030 480 2110 480 {}
N 2030 720 2030 800 {}
N 2030 800 2030 880 {}
N 2030 800 2110 800 {}
N 2030 1040 2030 1120 {}
N 2030 1120 2030 1200 {}
N 2030 1120 2110 1120 {}
N 2030 1360 2030 1440 {}
N 2030 1440 2030 1520 {}
N 2030 1440 2110 1440 {}
N 2030 1680 2030 1760 {}
N 2030 1760 2030 1840 {}
N 2030 1760 2110 1760 {}
N 2030 2000 2030 2080 {}
N 2030 2080 2030 2160 {}
N 2030 2080 2110 2080 {}
N 2170 -160 2200 -160 {}
N 2170 160 2200 160 {}
N 2170 480 2200 480 {}
N 2170 800 2200 800 {}
N 2170 1120 2200 1120 {}
N 2170 1440 2200 1440 {}
N 2170 1760 2200 1760 {}
N 2170 2080 2200 2080 {}
N 2200 -160 2200 0 {}
N 2200 0 2200 160 {}
N 2200 0 2280 0 {}
N 2200 480 2200 640 {}
N 2200 640 2200 800 {}
N 2200 640 2280 640 {}
N 2200 1120 2200 1280 {}
N 2200 1280 2200 1440 {}
N 2200 1280 2280 1280 {}
N 2200 1760 2200 1920 {}
N 2200 1920 2200 2080 {}
N 2200 1920 2280 1920 {}
N 2340 0 2370 0 {}
N 2340 640 2370 640 {}
N 2340 1280 2370 1280 {}
N 2340 1920 2370 1920 {}
N 2370 0 2370 320 {}
N 2370 320 2370 640 {}
N 2370 320 2450 320 {}
N 2370 1280 2370 1600 {}
N 2370 1600 2370 1920 {}
N 2370 1600 2450 1600 {}
N 2510 320 2540 320 {}
N 2510 1600 2540 1600 {}
N 2540 320 2540 960 {}
N 2540 960 2540 1600 {}
N 2540 960 2740 960 {}
N 2640 960 2640 1010 {}
N 2640 1070 2640 1100 {}
N 2720 -470 2720 -500 {}
N 2680 -440 2660 -440 {}
N 2660 -440 2660 -360 {}
N 2720 -410 2720 -100 {}
N 2720 -100 2720 0 {}
N 2720 -100 2780 -100 {}
N 2720 60 2720 100 {}
N 2920 -470 2920 -500 {}
N 2880 -440 2860 -440 {}
N 2860 -440 2860 -360 {}
N 2920 -410 2920 -100 {}
N 2920 -100 2920 0 {}
N 2920 -100 2980 -100 {}
N 2920 60 2920 100 {}
N 3120 -470 3120 -500 {}
N 3080 -440 3060 -440 {}
N 3060 -440 3060 -360 {}
N 3120 -410 3120 -100 {}
N 3120 -100 3120 0 {}
N 3120 -100 3180 -100 {}
N 3120 60 3120 100 {}
N 2720 100 3120 100 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1600 -160 0 0 {name=MENP L=0.15 W=2 body=VDD nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1600 -40 0 0 {name=MENN L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1250 -160 0 0 {name=MTP[4:0] L=0.15 W=2 body=VDD nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -1250 -40 0 0 {name=MTN[4:0] L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -1000 -440 0 0 {name=MCOPY L=4 W=4 body=VDD nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -960 150 0 1 {name=MNB1 L=2 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -780 150 0 0 {name=MNB2 L=2 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -780 -440 0 0 {name=MPB L=2 W=16 body=VDD nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -520 150 0 0 {name=MNB3 L=2 W=2 body=VSS nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -500 240 0 0 {name=RDEG W=1.41 L=400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} -520 -440 0 0 {name=MPBT L=2 W=16 body=VDD nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -380 -440 0 0 {name=MSUP L=20 W=0.42 body=VDD nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -380 150 0 0 {name=MSUN L=2 W=4 body=VSS nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -240 150 0 0 {name=MSUD L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -140 -100 0 0 {name=MSU L=1 W=0.42 body=VSS nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 20 -440 0 0 {name=MPDB[1:0] L=0.15 W=1 body=VDD nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 20 150 0 0 {name=MPDN[3:0] L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -440 0 0 {name=MTAIL L=2 W=16 body=VDD nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -280 0 0 {name=M1 L=0.35 W=80 body=TAIL nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 540 -280 0 1 {name=M2 L=0.35 W=80 body=TAIL nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 150 0 1 {name=M3 L=4 W=2 body=VSS nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 150 0 0 {name=M4 L=4 W=2 body=VSS nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 610 -180 3 0 {name=RZ W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 -180 1 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -110 0 0 {name=MCSN L=0.15 W=2 body=VSS nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -110 2 0 {name=MCSP L=0.15 W=4 body=VDD nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -440 0 0 {name=MLOAD[3:0] L=2 W=16 body=VDD nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 150 0 0 {name=M6 L=4 W=16 body=VSS nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -440 0 0 {name=MPDG L=0.15 W=1 body=VDD nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 1340 120 0 0 {name=CW1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -440 0 0 {name=MPASS[9:0] L=4 W=4 body=VDD nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1500 -240 0 0 {name=R0 W=1.41 L=2.074 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -160 0 0 {name=R1 W=1.41 L=1.997 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -80 0 0 {name=R2 W=1.41 L=1.924 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R3 W=1.41 L=1.853 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 80 0 0 {name=R4 W=1.41 L=1.784 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 160 0 0 {name=R5 W=1.41 L=1.718 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 240 0 0 {name=R6 W=1.41 L=1.653 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 320 0 0 {name=R7 W=1.41 L=1.591 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 400 0 0 {name=R8 W=1.41 L=1.531 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 480 0 0 {name=R9 W=1.41 L=1.473 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 560 0 0 {name=R10 W=1.41 L=1.416 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 640 0 0 {name=R11 W=1.41 L=1.362 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 720 0 0 {name=R12 W=1.41 L=1.309 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R13 W=1.41 L=1.258 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 880 0 0 {name=R14 W=1.41 L=1.208 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 960 0 0 {name=R15 W=1.41 L=1.16 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1040 0 0 {name=R16 W=1.41 L=1.113 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1120 0 0 {name=R17 W=1.41 L=1.067 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=R18 W=1.41 L=1.023 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1280 0 0 {name=R19 W=1.41 L=0.98 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1360 0 0 {name=R20 W=1.41 L=0.939 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1440 0 0 {name=R21 W=1.41 L=0.898 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1520 0 0 {name=R22 W=1.41 L=0.859 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1600 0 0 {name=R23 W=1.41 L=0.821 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1680 0 0 {name=R24 W=1.41 L=0.784 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1760 0 0 {name=R25 W=1.41 L=0.747 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1840 0 0 {name=R26 W=1.41 L=0.712 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 1920 0 0 {name=R27 W=1.41 L=0.678 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2000 0 0 {name=R28 W=1.41 L=0.645 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2080 0 0 {name=R29 W=1.41 L=0.612 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2160 0 0 {name=R30 W=1.41 L=0.581 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2240 0 0 {name=RB[3] W=1.41 L=49.688 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2320 0 0 {name=RB[2] W=1.41 L=49.688 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RB[1] W=1.41 L=49.688 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 2480 0 0 {name=RB[0] W=1.41 L=49.688 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 -260 3 0 {name=MS0[0] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 -180 3 0 {name=MS0[1] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 -100 3 0 {name=MS0[2] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 -20 3 0 {name=MS0[3] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 60 3 0 {name=MS0[4] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 140 3 0 {name=MS0[5] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 220 3 0 {name=MS0[6] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 300 3 0 {name=MS0[7] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 380 3 0 {name=MS0[8] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 460 3 0 {name=MS0[9] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 540 3 0 {name=MS0[10] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 620 3 0 {name=MS0[11] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 700 3 0 {name=MS0[12] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 780 3 0 {name=MS0[13] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 860 3 0 {name=MS0[14] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 940 3 0 {name=MS0[15] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1020 3 0 {name=MS0[16] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1100 3 0 {name=MS0[17] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1180 3 0 {name=MS0[18] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1260 3 0 {name=MS0[19] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1340 3 0 {name=MS0[20] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1420 3 0 {name=MS0[21] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1500 3 0 {name=MS0[22] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1580 3 0 {name=MS0[23] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1660 3 0 {name=MS0[24] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1740 3 0 {name=MS0[25] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1820 3 0 {name=MS0[26] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1900 3 0 {name=MS0[27] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1980 3 0 {name=MS0[28] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 2060 3 0 {name=MS0[29] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 2140 3 0 {name=MS0[30] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 2220 3 0 {name=MS0[31] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 -220 3 0 {name=MS1[0] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 -60 3 0 {name=MS1[1] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 100 3 0 {name=MS1[2] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 260 3 0 {name=MS1[3] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 420 3 0 {name=MS1[4] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 580 3 0 {name=MS1[5] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 740 3 0 {name=MS1[6] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 900 3 0 {name=MS1[7] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 1060 3 0 {name=MS1[8] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 1220 3 0 {name=MS1[9] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 1380 3 0 {name=MS1[10] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 1540 3 0 {name=MS1[11] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 1700 3 0 {name=MS1[12] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 1860 3 0 {name=MS1[13] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 2020 3 0 {name=MS1[14] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1970 2180 3 0 {name=MS1[15] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 -140 3 0 {name=MS2[0] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 180 3 0 {name=MS2[1] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 500 3 0 {name=MS2[2] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 820 3 0 {name=MS2[3] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1140 3 0 {name=MS2[4] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1460 3 0 {name=MS2[5] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 1780 3 0 {name=MS2[6] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2140 2100 3 0 {name=MS2[7] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2310 20 3 0 {name=MS3[0] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2310 660 3 0 {name=MS3[1] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2310 1300 3 0 {name=MS3[2] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2310 1940 3 0 {name=MS3[3] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 340 3 0 {name=MS4[0] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 1620 3 0 {name=MS4[1] hide_texts=true L=0.15 W=1 body=VSS nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2640 1040 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 -440 0 0 {name=MIREF[39:0] L=4 W=4 body=VDD nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 2720 30 0 0 {name=CW3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 -440 0 0 {name=MICASC[8:0] L=4 W=4 body=VDD nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 2920 30 0 0 {name=CW4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet3_01v8.sym} 3100 -440 0 0 {name=MIBIAS[8:0] L=4 W=4 body=VDD nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 3120 30 0 0 {name=CW5 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1520 -250 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1170 -250 0 1 {name=l2 sig_type=std_logic lab=TRIMB[4:0]}
C {lab_pin.sym} -1040 -440 0 0 {name=l3 sig_type=std_logic lab=PG}
C {lab_wire.sym} -980 -200 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_wire.sym} -760 -200 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_wire.sym} -500 195 0 0 {name=l6 sig_type=std_logic lab=NBS}
C {lab_wire.sym} -500 -200 0 0 {name=l7 sig_type=std_logic lab=PBT}
C {lab_pin.sym} -400 -440 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_wire.sym} -360 -200 0 0 {name=l9 sig_type=std_logic lab=SY}
C {lab_pin.sym} -260 150 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -120 -180 1 0 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 0 -440 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 -340 3 0 {name=l13 sig_type=std_logic lab=PB,PBT}
C {lab_pin.sym} 0 150 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 40 60 1 0 {name=l15 sig_type=std_logic lab=N1,N1D,NB,CX}
C {lab_pin.sym} 360 -440 0 0 {name=l16 sig_type=std_logic lab=PBT}
C {lab_wire.sym} 370 -340 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 600 -280 0 1 {name=l18 sig_type=std_logic lab=FB}
C {lab_wire.sym} 320 -120 0 0 {name=l19 sig_type=std_logic lab=N1D}
C {lab_wire.sym} 520 -100 0 0 {name=l20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 610 -130 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 690 -180 0 0 {name=l22 sig_type=std_logic lab=CZ}
C {lab_wire.sym} 840 -180 0 0 {name=l23 sig_type=std_logic lab=CX}
C {lab_pin.sym} 860 -110 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1100 -110 0 1 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1060 -440 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_wire.sym} 1120 60 0 0 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 -440 0 0 {name=l28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 2560 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1500 -280 0 0 {name=l30 sig_type=std_logic lab=T0}
C {lab_wire.sym} 1500 -200 0 0 {name=l31 sig_type=std_logic lab=T1}
C {lab_wire.sym} 1500 -120 0 0 {name=l32 sig_type=std_logic lab=T2}
C {lab_wire.sym} 1500 -40 0 0 {name=l33 sig_type=std_logic lab=T3}
C {lab_wire.sym} 1500 40 0 0 {name=l34 sig_type=std_logic lab=T4}
C {lab_wire.sym} 1500 120 0 0 {name=l35 sig_type=std_logic lab=T5}
C {lab_wire.sym} 1500 200 0 0 {name=l36 sig_type=std_logic lab=T6}
C {lab_wire.sym} 1500 280 0 0 {name=l37 sig_type=std_logic lab=T7}
C {lab_wire.sym} 1500 360 0 0 {name=l38 sig_type=std_logic lab=T8}
C {lab_wire.sym} 1500 440 0 0 {name=l39 sig_type=std_logic lab=T9}
C {lab_wire.sym} 1500 520 0 0 {name=l40 sig_type=std_logic lab=T10}
C {lab_wire.sym} 1500 600 0 0 {name=l41 sig_type=std_logic lab=T11}
C {lab_wire.sym} 1500 680 0 0 {name=l42 sig_type=std_logic lab=T12}
C {lab_wire.sym} 1500 760 0 0 {name=l43 sig_type=std_logic lab=T13}
C {lab_wire.sym} 1500 840 0 0 {name=l44 sig_type=std_logic lab=T14}
C {lab_wire.sym} 1500 920 0 0 {name=l45 sig_type=std_logic lab=T15}
C {lab_wire.sym} 1500 1000 0 0 {name=l46 sig_type=std_logic lab=T16}
C {lab_wire.sym} 1500 1080 0 0 {name=l47 sig_type=std_logic lab=T17}
C {lab_wire.sym} 1500 1160 0 0 {name=l48 sig_type=std_logic lab=T18}
C {lab_wire.sym} 1500 1240 0 0 {name=l49 sig_type=std_logic lab=T19}
C {lab_wire.sym} 1500 1320 0 0 {name=l50 sig_type=std_logic lab=T20}
C {lab_wire.sym} 1500 1400 0 0 {name=l51 sig_type=std_logic lab=T21}
C {lab_wire.sym} 1500 1480 0 0 {name=l52 sig_type=std_logic lab=T22}
C {lab_wire.sym} 1500 1560 0 0 {name=l53 sig_type=std_logic lab=T23}
C {lab_wire.sym} 1500 1640 0 0 {name=l54 sig_type=std_logic lab=T24}
C {lab_wire.sym} 1500 1720 0 0 {name=l55 sig_type=std_logic lab=T25}
C {lab_wire.sym} 1500 1800 0 0 {name=l56 sig_type=std_logic lab=T26}
C {lab_wire.sym} 1500 1880 0 0 {name=l57 sig_type=std_logic lab=T27}
C {lab_wire.sym} 1500 1960 0 0 {name=l58 sig_type=std_logic lab=T28}
C {lab_wire.sym} 1500 2040 0 0 {name=l59 sig_type=std_logic lab=T29}
C {lab_wire.sym} 1500 2120 0 0 {name=l60 sig_type=std_logic lab=T30}
C {lab_wire.sym} 1500 2200 0 0 {name=l61 sig_type=std_logic lab=T31}
C {lab_wire.sym} 1500 2280 0 0 {name=l62 sig_type=std_logic lab=SB3}
C {lab_wire.sym} 1500 2360 0 0 {name=l63 sig_type=std_logic lab=SB2}
C {lab_wire.sym} 1500 2440 0 0 {name=l64 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 1800 -240 0 0 {name=l65 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 -160 0 0 {name=l66 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 -80 0 0 {name=l67 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 0 0 0 {name=l68 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 80 0 0 {name=l69 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 160 0 0 {name=l70 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 240 0 0 {name=l71 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 320 0 0 {name=l72 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 400 0 0 {name=l73 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 480 0 0 {name=l74 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 560 0 0 {name=l75 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 640 0 0 {name=l76 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 720 0 0 {name=l77 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 800 0 0 {name=l78 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 880 0 0 {name=l79 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 960 0 0 {name=l80 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 1040 0 0 {name=l81 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 1120 0 0 {name=l82 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 1200 0 0 {name=l83 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 1280 0 0 {name=l84 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 1360 0 0 {name=l85 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 1440 0 0 {name=l86 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 1520 0 0 {name=l87 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 1600 0 0 {name=l88 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 1680 0 0 {name=l89 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 1760 0 0 {name=l90 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 1840 0 0 {name=l91 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 1920 0 0 {name=l92 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 2000 0 0 {name=l93 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 2080 0 0 {name=l94 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 1800 2160 0 0 {name=l95 sig_type=std_logic lab=TRIMB[0]}
C {lab_pin.sym} 1800 2240 0 0 {name=l96 sig_type=std_logic lab=TRIM[0]}
C {lab_wire.sym} 1880 -240 0 0 {name=l97 sig_type=std_logic lab=S1_0}
C {lab_wire.sym} 1880 -80 0 0 {name=l98 sig_type=std_logic lab=S1_1}
C {lab_wire.sym} 1880 80 0 0 {name=l99 sig_type=std_logic lab=S1_2}
C {lab_wire.sym} 1880 240 0 0 {name=l100 sig_type=std_logic lab=S1_3}
C {lab_wire.sym} 1880 400 0 0 {name=l101 sig_type=std_logic lab=S1_4}
C {lab_wire.sym} 1880 560 0 0 {name=l102 sig_type=std_logic lab=S1_5}
C {lab_wire.sym} 1880 720 0 0 {name=l103 sig_type=std_logic lab=S1_6}
C {lab_wire.sym} 1880 880 0 0 {name=l104 sig_type=std_logic lab=S1_7}
C {lab_wire.sym} 1880 1040 0 0 {name=l105 sig_type=std_logic lab=S1_8}
C {lab_wire.sym} 1880 1200 0 0 {name=l106 sig_type=std_logic lab=S1_9}
C {lab_wire.sym} 1880 1360 0 0 {name=l107 sig_type=std_logic lab=S1_10}
C {lab_wire.sym} 1880 1520 0 0 {name=l108 sig_type=std_logic lab=S1_11}
C {lab_wire.sym} 1880 1680 0 0 {name=l109 sig_type=std_logic lab=S1_12}
C {lab_wire.sym} 1880 1840 0 0 {name=l110 sig_type=std_logic lab=S1_13}
C {lab_wire.sym} 1880 2000 0 0 {name=l111 sig_type=std_logic lab=S1_14}
C {lab_wire.sym} 1880 2160 0 0 {name=l112 sig_type=std_logic lab=S1_15}
C {lab_pin.sym} 1970 -200 0 0 {name=l113 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 -40 0 0 {name=l114 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 120 0 0 {name=l115 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 280 0 0 {name=l116 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 440 0 0 {name=l117 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 600 0 0 {name=l118 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 760 0 0 {name=l119 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 920 0 0 {name=l120 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 1080 0 0 {name=l121 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 1240 0 0 {name=l122 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 1400 0 0 {name=l123 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 1560 0 0 {name=l124 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 1720 0 0 {name=l125 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 1880 0 0 {name=l126 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 1970 2040 0 0 {name=l127 sig_type=std_logic lab=TRIMB[1]}
C {lab_pin.sym} 1970 2200 0 0 {name=l128 sig_type=std_logic lab=TRIM[1]}
C {lab_wire.sym} 2050 -160 0 0 {name=l129 sig_type=std_logic lab=S2_0}
C {lab_wire.sym} 2050 160 0 0 {name=l130 sig_type=std_logic lab=S2_1}
C {lab_wire.sym} 2050 480 0 0 {name=l131 sig_type=std_logic lab=S2_2}
C {lab_wire.sym} 2050 800 0 0 {name=l132 sig_type=std_logic lab=S2_3}
C {lab_wire.sym} 2050 1120 0 0 {name=l133 sig_type=std_logic lab=S2_4}
C {lab_wire.sym} 2050 1440 0 0 {name=l134 sig_type=std_logic lab=S2_5}
C {lab_wire.sym} 2050 1760 0 0 {name=l135 sig_type=std_logic lab=S2_6}
C {lab_wire.sym} 2050 2080 0 0 {name=l136 sig_type=std_logic lab=S2_7}
C {lab_pin.sym} 2140 -120 0 0 {name=l137 sig_type=std_logic lab=TRIMB[2]}
C {lab_pin.sym} 2140 200 0 0 {name=l138 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 2140 520 0 0 {name=l139 sig_type=std_logic lab=TRIMB[2]}
C {lab_pin.sym} 2140 840 0 0 {name=l140 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 2140 1160 0 0 {name=l141 sig_type=std_logic lab=TRIMB[2]}
C {lab_pin.sym} 2140 1480 0 0 {name=l142 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 2140 1800 0 0 {name=l143 sig_type=std_logic lab=TRIMB[2]}
C {lab_pin.sym} 2140 2120 0 0 {name=l144 sig_type=std_logic lab=TRIM[2]}
C {lab_wire.sym} 2220 0 0 0 {name=l145 sig_type=std_logic lab=S3_0}
C {lab_wire.sym} 2220 640 0 0 {name=l146 sig_type=std_logic lab=S3_1}
C {lab_wire.sym} 2220 1280 0 0 {name=l147 sig_type=std_logic lab=S3_2}
C {lab_wire.sym} 2220 1920 0 0 {name=l148 sig_type=std_logic lab=S3_3}
C {lab_pin.sym} 2310 40 0 0 {name=l149 sig_type=std_logic lab=TRIMB[3]}
C {lab_pin.sym} 2310 680 0 0 {name=l150 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 2310 1320 0 0 {name=l151 sig_type=std_logic lab=TRIMB[3]}
C {lab_pin.sym} 2310 1960 0 0 {name=l152 sig_type=std_logic lab=TRIM[3]}
C {lab_wire.sym} 2390 320 0 0 {name=l153 sig_type=std_logic lab=S4_0}
C {lab_wire.sym} 2390 1600 0 0 {name=l154 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 2480 360 0 0 {name=l155 sig_type=std_logic lab=TRIMB[4]}
C {lab_pin.sym} 2480 1640 0 0 {name=l156 sig_type=std_logic lab=TRIM[4]}
C {lab_pin.sym} 2740 960 0 1 {name=l157 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2640 1100 3 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 100 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {enable and trim inverters} -1680 -580 0 0 0.2 0.2 {}
T {load and tail bias from the string current} -1040 -580 0 0 0.2 0.2 {}
T {low overdrive} -750 -360 0 0 0.2 0.2 {}
T {for the load} -750 -345 0 0 0.2 0.2 {}
T {2x MNB1, near 1 uA} -470 40 0 0 0.2 0.2 {}
T {after degeneration} -470 55 0 0 0.2 0.2 {}
T {degeneration keeps the tail from} -660 330 0 0 0.2 0.2 {}
T {tracking PG as fast as the load} -660 345 0 0 0.2 0.2 {}
T {start-up} -400 -580 0 0 0.2 0.2 {}
T {weak pull-up} -340 -380 0 0 0.2 0.2 {}
T {4x MNB1} -350 200 0 0 0.2 0.2 {}
T {start-up off while} -250 230 0 0 0.2 0.2 {}
T {EN is low, minimum} -250 245 0 0 0.2 0.2 {}
T {power-down clamps} -40 -580 0 0 0.2 0.2 {}
T {two-stage Miller op-amp, PMOS pair} 240 -580 0 0 0.2 0.2 {}
T {wide for 0.18 V headroom} 450 -400 0 0 0.2 0.2 {}
T {at ss and 1.62 V} 450 -385 0 0 0.2 0.2 {}
T {short for a low threshold at 0.6 V} 340 -235 0 0 0.2 0.2 {}
T {common mode, wide for offset} 340 -220 0 0 0.2 0.2 {}
T {first-stage mirror load,} 350 230 0 0 0.2 0.2 {}
T {L=4 for matching and gain} 350 245 0 0 0.2 0.2 {}
T {nulls the right-half-plane zero} 560 -70 0 0 0.2 0.2 {}
T {sized for the whole loop} 740 -270 0 0 0.2 0.2 {}
T {with the pass gain} 740 -255 0 0 0.2 0.2 {}
T {opens CC in power-down} 890 -30 0 0 0.2 0.2 {}
T {so it wakes near 0 V} 890 -15 0 0 0.2 0.2 {}
T {4x the tail} 1150 -400 0 0 0.2 0.2 {}
T {8x M4 for zero} 1150 200 0 0 0.2 0.2 {}
T {systematic offset} 1150 215 0 0 0.2 0.2 {}
T {wire estimate} 1360 150 0 0 0.2 0.2 {}
T {clamp} 1260 -380 0 0 0.2 0.2 {}
T {pass device and string, one 4/4 unit each 1.11 uA} 1420 -580 0 0 0.2 0.2 {}
T {16 um2 units hold the copy mismatch near 0.6% of full scale} 1420 -565 0 0 0.2 0.2 {}
T {10 units for the string} 1530 -400 0 0 0.2 0.2 {}
T {res_high_po string, 1.41 um wide} 1170 -200 0 0 0.2 0.2 {}
T {for the trim range at crossed corners,} 1170 -185 0 0 0.2 0.2 {}
T {taps in 1% steps of the current} 1170 -170 0 0 0.2 0.2 {}
T {R(T31) = VREF / 1.15 Inom} 1620 2300 0 0 0.2 0.2 {}
T {binary tap tree on the sense path} 1980 -580 0 0 0.2 0.2 {}
T {every switch nfet_01v8 1/0.15: no current, size only for leakage} 1740 -340 0 0 0.2 0.2 {}
T {wire estimate} 2660 1070 0 0 0.2 0.2 {}
T {PMOS copies of the string current} 2620 -580 0 0 0.2 0.2 {}
T {wire estimate} 2740 50 0 0 0.2 0.2 {}
T {4x string, L=4 keeps the} 2730 -330 0 0 0.2 0.2 {}
T {drain error under 0.5%} 2730 -315 0 0 0.2 0.2 {}
T {wire estimate} 2940 50 0 0 0.2 0.2 {}
T {10 uA} 2930 -330 0 0 0.2 0.2 {}
T {wire estimate} 3140 50 0 0 0.2 0.2 {}
T {10 uA} 3130 -330 0 0 0.2 0.2 {}
