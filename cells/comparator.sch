v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -1180 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -1160 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -400 -1140 0 0 {name=p_CMP_EN lab=CMP_EN}
C {ipin.sym} -400 -1120 0 0 {name=p_INP lab=INP}
C {ipin.sym} -400 -1100 0 0 {name=p_INN lab=INN}
C {opin.sym} -400 -1080 0 0 {name=p_CMP lab=CMP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=MGATEN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=CLKN}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=GATEX}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VSS}
T {clock gate, stacked NMOS doubled} 40 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -720 0 0 {name=MGATEN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -750 0 1 {name=l5 lab=GATEX}
C {lab_pin.sym} -20 -720 0 0 {name=l6 lab=CMP_EN}
C {lab_pin.sym} 20 -690 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -720 0 1 {name=l8 lab=VSS}
T {clock gate, stacked NMOS doubled} 40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=MGATEP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -540 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -510 0 1 {name=l11 lab=CLKN}
C {lab_pin.sym} 20 -540 0 1 {name=l12 lab=VDD}
T {clock gate} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MGATEP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l14 lab=CMP_EN}
C {lab_pin.sym} 20 -330 0 1 {name=l15 lab=CLKN}
C {lab_pin.sym} 20 -360 0 1 {name=l16 lab=VDD}
T {clock gate} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MSTRN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l17 lab=STROBE}
C {lab_pin.sym} -20 -180 0 0 {name=l18 lab=CLKN}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=VSS}
T {drives tail and four precharge gates} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSTRP L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=CLKN}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=STROBE}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
T {0.35 um, short PMOS leaks 27 nA/um at ff and 70 C} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MENN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=ENB}
C {lab_pin.sym} -20 180 0 0 {name=l26 lab=CMP_EN}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l28 lab=VSS}
T {logic, minimum} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MENP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l30 lab=CMP_EN}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=ENB}
C {lab_pin.sym} 20 360 0 1 {name=l32 lab=VDD}
T {logic, twice N} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -900 0 0 {name=MTAIL L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -930 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 300 -900 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 340 -870 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 340 -900 0 1 {name=l36 lab=VSS}
T {long, its leak flows whenever INP is high} 360 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -720 0 0 {name=MINP L=0.66 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -750 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 300 -720 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 340 -690 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 340 -720 0 1 {name=l40 lab=VSS}
T {LVT for speed at 0.55 V common mode at the slow corner, 5.3 um^2 for offset} 360 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -540 0 0 {name=MINN L=0.66 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -570 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 300 -540 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 340 -510 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 340 -540 0 1 {name=l44 lab=VSS}
T {LVT for speed at 0.55 V common mode at the slow corner, 5.3 um^2 for offset} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -360 0 0 {name=MLATN1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l45 lab=OUTM}
C {lab_pin.sym} 300 -360 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 340 -330 0 1 {name=l47 lab=XP}
C {lab_pin.sym} 340 -360 0 1 {name=l48 lab=VSS}
T {regeneration, minimum L} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 0 {name=MLATN2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -210 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 300 -180 0 0 {name=l50 lab=OUTM}
C {lab_pin.sym} 340 -150 0 1 {name=l51 lab=XN}
C {lab_pin.sym} 340 -180 0 1 {name=l52 lab=VSS}
T {regeneration, minimum L} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MLATP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 340 30 0 1 {name=l55 lab=OUTM}
C {lab_pin.sym} 340 0 0 1 {name=l56 lab=VDD}
T {regeneration, minimum L} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 180 0 0 {name=MLATP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 150 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 300 180 0 0 {name=l58 lab=OUTM}
C {lab_pin.sym} 340 210 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 340 180 0 1 {name=l60 lab=VDD}
T {regeneration, minimum L} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 360 0 0 {name=MPREO1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 300 360 0 0 {name=l62 lab=STROBE}
C {lab_pin.sym} 340 390 0 1 {name=l63 lab=OUTM}
C {lab_pin.sym} 340 360 0 1 {name=l64 lab=VDD}
T {precharge, minimum} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -900 0 0 {name=MPREO2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -930 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 620 -900 0 0 {name=l66 lab=STROBE}
C {lab_pin.sym} 660 -870 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 660 -900 0 1 {name=l68 lab=VDD}
T {precharge, minimum} 680 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -720 0 0 {name=MPREX1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -750 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 620 -720 0 0 {name=l70 lab=STROBE}
C {lab_pin.sym} 660 -690 0 1 {name=l71 lab=XP}
C {lab_pin.sym} 660 -720 0 1 {name=l72 lab=VDD}
T {precharge, minimum} 680 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -540 0 0 {name=MPREX2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 620 -540 0 0 {name=l74 lab=STROBE}
C {lab_pin.sym} 660 -510 0 1 {name=l75 lab=XN}
C {lab_pin.sym} 660 -540 0 1 {name=l76 lab=VDD}
T {precharge, minimum} 680 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -360 0 0 {name=MSETN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -390 0 1 {name=l77 lab=SET}
C {lab_pin.sym} 620 -360 0 0 {name=l78 lab=OUTM}
C {lab_pin.sym} 660 -330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 660 -360 0 1 {name=l80 lab=VSS}
T {strong, keeps the threshold low} 680 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -180 0 0 {name=MSETP L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -210 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 620 -180 0 0 {name=l82 lab=OUTM}
C {lab_pin.sym} 660 -150 0 1 {name=l83 lab=SET}
C {lab_pin.sym} 660 -180 0 1 {name=l84 lab=VDD}
T {weak, so only a decided side trips it; long for leakage} 680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MRSTN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l85 lab=RESET}
C {lab_pin.sym} 620 0 0 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 660 30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l88 lab=VSS}
T {strong, keeps the threshold low} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 180 0 0 {name=MRSTP L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 620 180 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 660 210 0 1 {name=l91 lab=RESET}
C {lab_pin.sym} 660 180 0 1 {name=l92 lab=VDD}
T {weak, so only a decided side trips it; long for leakage} 680 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 620 360 0 0 {name=l94 lab=RESET}
C {lab_pin.sym} 660 390 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 660 360 0 1 {name=l96 lab=VSS}
T {latch, minimum} 680 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -900 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -930 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 940 -900 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 980 -870 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 980 -900 0 1 {name=l100 lab=VSS}
T {latch, minimum} 1000 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -720 0 0 {name=MQN3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -750 0 1 {name=l101 lab=Q}
C {lab_pin.sym} 940 -720 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 980 -690 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 980 -720 0 1 {name=l104 lab=VSS}
T {latch, minimum} 1000 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -540 0 0 {name=MQP1 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 940 -540 0 0 {name=l106 lab=RESET}
C {lab_pin.sym} 980 -510 0 1 {name=l107 lab=QP1}
C {lab_pin.sym} 980 -540 0 1 {name=l108 lab=VDD}
T {three in series} 1000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=MQP2 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -390 0 1 {name=l109 lab=QP1}
C {lab_pin.sym} 940 -360 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 980 -330 0 1 {name=l111 lab=QP2}
C {lab_pin.sym} 980 -360 0 1 {name=l112 lab=VDD}
T {three in series} 1000 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -180 0 0 {name=MQP3 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l113 lab=QP2}
C {lab_pin.sym} 940 -180 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 980 -150 0 1 {name=l115 lab=Q}
C {lab_pin.sym} 980 -180 0 1 {name=l116 lab=VDD}
T {three in series} 1000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MQBN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l117 lab=QB}
C {lab_pin.sym} 940 0 0 0 {name=l118 lab=SET}
C {lab_pin.sym} 980 30 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l120 lab=VSS}
T {latch, minimum} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=MQBN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l121 lab=QB}
C {lab_pin.sym} 940 180 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 980 210 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 980 180 0 1 {name=l124 lab=VSS}
T {latch, minimum} 1000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 360 0 0 {name=MQBP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 940 360 0 0 {name=l126 lab=SET}
C {lab_pin.sym} 980 390 0 1 {name=l127 lab=QBP}
C {lab_pin.sym} 980 360 0 1 {name=l128 lab=VDD}
T {two in series} 1000 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -900 0 0 {name=MQBP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -930 0 1 {name=l129 lab=QBP}
C {lab_pin.sym} 1260 -900 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 1300 -870 0 1 {name=l131 lab=QB}
C {lab_pin.sym} 1300 -900 0 1 {name=l132 lab=VDD}
T {two in series} 1320 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -720 0 0 {name=MOUTN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -750 0 1 {name=l133 lab=CMP}
C {lab_pin.sym} 1260 -720 0 0 {name=l134 lab=QB}
C {lab_pin.sym} 1300 -690 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1300 -720 0 1 {name=l136 lab=VSS}
T {drives the sequencer input} 1320 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -540 0 0 {name=MOUTP L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -570 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1260 -540 0 0 {name=l138 lab=QB}
C {lab_pin.sym} 1300 -510 0 1 {name=l139 lab=CMP}
C {lab_pin.sym} 1300 -540 0 1 {name=l140 lab=VDD}
T {long for leakage} 1320 -500 0 0 0.2 0.2 {}
C {capa.sym} 1280 -360 0 0 {name=CWCMP m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -390 0 0 {name=l141 lab=CMP}
C {lab_pin.sym} 1280 -330 0 0 {name=l142 lab=VSS}
T {wire estimate} 1320 -320 0 0 0.2 0.2 {}
C {capa.sym} 1280 -180 0 0 {name=CWCLK m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -210 0 0 {name=l143 lab=CLK}
C {lab_pin.sym} 1280 -150 0 0 {name=l144 lab=VSS}
T {wire estimate} 1320 -140 0 0 0.2 0.2 {}
