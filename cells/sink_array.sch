v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1560 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1560 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1560 -450 0 0 {name=p3 lab=EN}
C {ipin.sym} -1560 -700 0 0 {name=p4 lab=B[5:0]}
T {bit NAND with EN} -1320 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1250 -800 0 0 {name=MNAP[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1050 -800 0 0 {name=MNEP[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1250 -600 0 0 {name=MNAN[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1250 -450 0 0 {name=MNEN[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, one gate each} -1200 -400 0 0 0.2 0.2 {}
N -1230 -830 -1230 -1000 {lab=VDD}
N -1030 -830 -1030 -1000 {lab=VDD}
N -1230 -800 -1210 -800 {lab=VDD}
C {lab_pin.sym} -1210 -800 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -1030 -800 -1010 -800 {lab=VDD}
C {lab_pin.sym} -1010 -800 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -1230 -770 -1230 -700 {lab=BN[5:0]}
N -1230 -700 -1230 -630 {lab=BN[5:0]}
N -1030 -770 -1030 -700 {lab=BN[5:0]}
N -1230 -700 -1030 -700 {lab=BN[5:0]}
N -1030 -700 -920 -700 {lab=BN[5:0]}
N -920 -700 -820 -700 {lab=BN[5:0]}
C {lab_wire.sym} -920 -700 0 0 {name=l3 sig_type=std_logic lab=BN[5:0]}
N -1230 -570 -1230 -520 {lab=BX[5:0]}
N -1230 -520 -1230 -480 {lab=BX[5:0]}
C {lab_wire.sym} -1230 -520 0 0 {name=l4 sig_type=std_logic lab=BX[5:0]}
N -1230 -420 -1230 0 {lab=VSS}
N -1230 -600 -1210 -600 {lab=VSS}
C {lab_pin.sym} -1210 -600 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -1230 -450 -1210 -450 {lab=VSS}
C {lab_pin.sym} -1210 -450 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -1560 -700 -1270 -700 {lab=B[5:0]}
N -1270 -800 -1270 -700 {lab=B[5:0]}
N -1270 -700 -1270 -600 {lab=B[5:0]}
N -1560 -450 -1270 -450 {lab=EN}
N -1070 -800 -1100 -800 {lab=EN}
C {lab_pin.sym} -1100 -800 0 0 {name=l7 sig_type=std_logic lab=EN}
T {cascode-gate drivers on the ICASC line} -900 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -800 0 0 {name=MDP[5:0] L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {well on ICASC, no body effect} -740 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -600 0 0 {name=MDN[5:0] L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -780 -830 -780 -900 {lab=ICASC}
N -780 -800 -760 -800 {lab=ICASC}
C {lab_pin.sym} -760 -800 0 1 {name=l8 sig_type=std_logic lab=ICASC}
N -780 -770 -780 -700 {lab=CG[5:0]}
N -780 -700 -780 -630 {lab=CG[5:0]}
N -780 -700 -700 -700 {lab=CG[5:0]}
C {lab_pin.sym} -700 -700 0 1 {name=l9 sig_type=std_logic lab=CG[5:0]}
N -780 -570 -780 0 {lab=VSS}
N -780 -600 -760 -600 {lab=VSS}
C {lab_pin.sym} -760 -600 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -820 -800 -820 -700 {lab=BN[5:0]}
N -820 -700 -820 -600 {lab=BN[5:0]}
N -780 -900 -690 -900 {lab=ICASC}
N -690 -900 -600 -900 {lab=ICASC}
N -600 -900 -210 -900 {lab=ICASC}
N -690 -950 -690 -900 {lab=ICASC}
C {iopin.sym} -690 -950 0 1 {name=p6 lab=ICASC}
T {cascode bias replica} -680 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 -600 0 0 {name=MRC L=1 W=32.4 nf=1 ad=9.396 as=9.396 pd=65.38 ps=65.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode density at 10 uA,
same body effect} -560 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 -400 0 0 {name=MRS L=2.7 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {triode, sets unit
Vds near 0.33 V} -560 -350 0 0 0.2 0.2 {}
N -600 -630 -600 -680 {lab=ICASC}
N -600 -680 -600 -900 {lab=ICASC}
N -600 -680 -640 -680 {lab=ICASC}
N -640 -680 -640 -600 {lab=ICASC}
N -640 -600 -640 -400 {lab=ICASC}
N -600 -570 -600 -500 {lab=UMR}
N -600 -500 -600 -430 {lab=UMR}
C {lab_wire.sym} -600 -500 0 0 {name=l11 sig_type=std_logic lab=UMR}
N -600 -370 -600 0 {lab=VSS}
N -600 -600 -580 -600 {lab=VSS}
C {lab_pin.sym} -580 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -600 -400 -580 -400 {lab=VSS}
C {lab_pin.sym} -580 -400 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {master, four units} -350 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 -600 0 1 {name=MMC[3:0] L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {same drain voltage as the units} -210 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 -400 0 1 {name=MM[3:0] L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {each a unit, four for the master mismatch} -410 -300 0 0 0.2 0.2 {}
N -230 -600 -210 -600 {lab=ICASC}
N -210 -600 -210 -900 {lab=ICASC}
N -270 -630 -270 -700 {lab=IREF}
N -270 -700 -270 -800 {lab=IREF}
C {iopin.sym} -310 -800 0 1 {name=p5 lab=IREF}
N -310 -800 -270 -800 {lab=IREF}
N -270 -700 -170 -700 {lab=IREF}
N -170 -700 -170 -400 {lab=IREF}
N -230 -400 -170 -400 {lab=IREF}
N -170 -400 580 -400 {lab=IREF}
T {gate line over the array} -150 -390 0 0 0.2 0.2 {}
N -270 -570 -270 -500 {lab=UMM}
N -270 -500 -270 -430 {lab=UMM}
C {lab_wire.sym} -270 -500 0 0 {name=l14 sig_type=std_logic lab=UMM}
N -270 -370 -270 0 {lab=VSS}
N -270 -600 -290 -600 {lab=VSS}
C {lab_pin.sym} -290 -600 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -270 -400 -290 -400 {lab=VSS}
C {lab_pin.sym} -290 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {63 units in binary groups} 560 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -600 0 0 {name=MC[62:0] L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {six unit widths, overdrive under 0.1 V} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -400 0 0 {name=MU[62:0] L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {16 um^2 at 0.27 V overdrive for 1.5% unit mismatch} 660 -340 0 0 0.2 0.2 {}
N 620 -630 620 -850 {lab=SINK}
C {iopin.sym} 620 -850 0 1 {name=p7 lab=SINK}
N 620 -570 620 -500 {lab=UM5*32,UM4*16,UM3*8,UM2*4,UM1*2,UM0}
N 620 -500 620 -430 {lab=UM5*32,UM4*16,UM3*8,UM2*4,UM1*2,UM0}
C {lab_wire.sym} 620 -500 0 0 {name=l17 sig_type=std_logic lab=UM5*32,UM4*16,UM3*8,UM2*4,UM1*2,UM0}
N 620 -370 620 0 {lab=VSS}
N 620 -600 640 -600 {lab=VSS}
C {lab_pin.sym} 640 -600 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 620 -400 640 -400 {lab=VSS}
C {lab_pin.sym} 640 -400 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 580 -600 540 -600 {lab=CG[5]*32,CG[4]*16,CG[3]*8,CG[2]*4,CG[1]*2,CG[0]}
C {lab_pin.sym} 540 -600 0 0 {name=l20 sig_type=std_logic lab=CG[5]*32,CG[4]*16,CG[3]*8,CG[2]*4,CG[1]*2,CG[0]}
T {dummies, one at each end of every row and four inside the array} 970 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -600 0 0 {name=MDC[15:0] L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -400 0 0 {name=MDU[15:0] L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1070 -630 1070 -600 {lab=VSS}
N 1070 -600 1070 -570 {lab=VSS}
N 1070 -570 1070 -430 {lab=VSS}
N 1070 -430 1070 -400 {lab=VSS}
N 1070 -400 1070 -370 {lab=VSS}
N 1070 -370 1070 0 {lab=VSS}
N 1030 -600 1010 -600 {lab=VSS}
N 1010 -600 1010 -400 {lab=VSS}
N 1030 -400 1010 -400 {lab=VSS}
N 1010 -400 1010 -300 {lab=VSS}
N 1010 -300 1070 -300 {lab=VSS}
T {enable inverter} 1290 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -800 0 0 {name=MENP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -600 0 0 {name=MENN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1370 -830 1370 -1000 {lab=VDD}
N 1370 -800 1390 -800 {lab=VDD}
C {lab_pin.sym} 1390 -800 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1370 -770 1370 -700 {lab=ENB}
N 1370 -700 1370 -630 {lab=ENB}
N 1370 -570 1370 0 {lab=VSS}
N 1370 -600 1390 -600 {lab=VSS}
C {lab_pin.sym} 1390 -600 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1330 -800 1330 -700 {lab=EN}
N 1330 -700 1330 -600 {lab=EN}
N 1330 -700 1300 -700 {lab=EN}
C {lab_pin.sym} 1300 -700 0 0 {name=l23 sig_type=std_logic lab=EN}
T {power-down clamps} 1440 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MPD[1:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1370 -700 1440 -700 {lab=ENB}
C {lab_wire.sym} 1440 -700 0 0 {name=l24 sig_type=std_logic lab=ENB}
N 1440 -700 1460 -700 {lab=ENB}
N 1460 -700 1460 -400 {lab=ENB}
N 1460 -400 1480 -400 {lab=ENB}
N 1520 -430 1520 -460 {lab=IREF,ICASC}
C {lab_pin.sym} 1520 -460 0 1 {name=l25 sig_type=std_logic lab=IREF,ICASC}
N 1520 -370 1520 0 {lab=VSS}
N 1520 -400 1540 -400 {lab=VSS}
C {lab_pin.sym} 1540 -400 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -1560 -1000 -1230 -1000 {lab=VDD}
N -1230 -1000 -1030 -1000 {lab=VDD}
N -1030 -1000 1370 -1000 {lab=VDD}
N -1560 0 -1230 0 {lab=VSS}
N -1230 0 -780 0 {lab=VSS}
N -780 0 -600 0 {lab=VSS}
N -600 0 -270 0 {lab=VSS}
N -270 0 620 0 {lab=VSS}
N 620 0 1070 0 {lab=VSS}
N 1070 0 1370 0 {lab=VSS}
N 1370 0 1520 0 {lab=VSS}
