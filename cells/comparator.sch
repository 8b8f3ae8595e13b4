v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -420 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1800 340 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} -1700 -300 0 0 {name=p_CLK lab=CLK}
C {ipin.sym} -1700 100 0 0 {name=p_CMP_EN lab=CMP_EN}
C {ipin.sym} -540 20 0 0 {name=p_INP lab=INP}
C {ipin.sym} 540 20 0 1 {name=p_INN lab=INN}
C {opin.sym} 1000 900 0 0 {name=p_CMP lab=CMP}
C {lab_pin.sym} -1740 520 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -1740 1280 0 0 {name=l2 lab=VSS}
T {strobe gate} -1640 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1560 -300 0 0 {name=MGATEP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NAND3} -1440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -300 0 0 {name=MGATEP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -300 0 0 {name=l3 lab=CMP_EN}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -300 0 0 {name=MGATEP3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1260 -300 0 0 {name=l4 lab=ARM}
C {sky130_fd_pr/nfet_01v8.sym} -1400 0 0 0 {name=MGATEN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {stacked NMOS doubled} -1360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 0 0 0 {name=l5 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} -1400 100 0 0 {name=MGATEN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1400 200 0 0 {name=MGATEN3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 200 0 0 {name=l6 lab=ARM}
C {lab_wire.sym} -1380 50 3 0 {name=l7 lab=GATEX}
C {lab_wire.sym} -1380 150 3 0 {name=l8 lab=GATEY}
C {lab_wire.sym} -1300 -230 0 0 {name=l9 lab=CLKN}
C {capa.sym} -1640 -200 0 0 {name=CWCLK m=1 value=20f device="wire estimate"}
T {wire estimate} -1780 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -1640 -170 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1080 -300 0 0 {name=MSTRP L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {0.35 um, short PMOS leaks 27 nA/um at ff and 70 C} -1100 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1080 200 0 0 {name=MSTRN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives tail and four precharge gates} -1120 270 0 0 0.2 0.2 {}
C {lab_wire.sym} -1060 -60 3 0 {name=l11 lab=STROBE}
C {sky130_fd_pr/pfet_01v8.sym} -920 -300 0 0 {name=MENP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {logic, P twice N} -900 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -940 -300 0 0 {name=l12 lab=CMP_EN}
C {sky130_fd_pr/nfet_01v8.sym} -920 200 0 0 {name=MENN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 200 0 0 {name=l13 lab=CMP_EN}
C {lab_wire.sym} -900 -60 3 0 {name=l14 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} -760 -300 0 0 {name=MARMP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -300 0 0 {name=l15 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MARMP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l16 lab=DONE}
C {sky130_fd_pr/nfet_01v8.sym} -760 100 0 0 {name=MARMN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 100 0 0 {name=l17 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} -760 200 0 0 {name=MARMN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 200 0 0 {name=l18 lab=DONE}
C {lab_wire.sym} -740 150 3 0 {name=l19 lab=ARX}
C {lab_wire.sym} -740 -140 3 0 {name=l20 lab=ARM}
T {ARM: NAND of CLK and DONE} -800 280 0 0 0.2 0.2 {}
T {StrongARM latch} -300 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 1 {name=MLATP1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MLATP2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {regeneration, minimum L} 40 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -160 0 1 {name=MLATN1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -160 0 0 {name=MLATN2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 um^2, mismatch divided by the pair's gain} 170 -120 0 0 0.2 0.2 {}
C {lab_wire.sym} -140 -205 3 0 {name=l21 lab=OUTM}
C {lab_wire.sym} 140 -205 3 0 {name=l22 lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 20 0 0 {name=MINP L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT for 0.55 V common mode} -470 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 20 0 1 {name=MINN L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {16 um^2, 1.9 mV pair sigma} 220 60 0 0 0.2 0.2 {}
C {lab_wire.sym} -140 -30 3 0 {name=l23 lab=XP}
C {lab_wire.sym} 140 -30 3 0 {name=l24 lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MTAIL L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {W 1 L 2 limits the current, so the pair integrates in weak inversion} -330 280 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 180 0 0 {name=l25 lab=STROBE}
C {lab_wire.sym} 80 110 0 0 {name=l26 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=MPREO1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {precharge, minimum} -360 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -300 0 0 {name=l27 lab=STROBE}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 1 {name=MPREO2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=STROBE}
C {sky130_fd_pr/pfet_01v8.sym} -440 -100 0 0 {name=MPREX1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -100 0 0 {name=l29 lab=STROBE}
C {sky130_fd_pr/pfet_01v8.sym} 440 -100 0 1 {name=MPREX2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -100 0 1 {name=l30 lab=STROBE}
T {set and reset} 960 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=MSETP L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {sources on the opposite outputs: SET rises only once OUTP stands} 960 -350 0 0 0.2 0.2 {}
T {a PMOS threshold above OUTM, so outputs falling together move} 960 -330 0 0 0.2 0.2 {}
T {neither SET nor RESET. L 0.35 for leakage} 960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MSETN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l31 lab=OUTM}
C {lab_wire.sym} 740 -60 3 0 {name=l32 lab=SET}
C {sky130_fd_pr/pfet_01v8.sym} 880 -300 0 0 {name=MRSTP L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MRSTN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l33 lab=OUTP}
C {lab_wire.sym} 900 -60 3 0 {name=l34 lab=RESET}
T {self-timed reset: ARM falls on a decision, CLK low rearms} -1740 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1580 620 0 0 {name=MDONEP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1600 620 0 0 {name=l35 lab=SET}
C {sky130_fd_pr/pfet_01v8.sym} -1580 720 0 0 {name=MDONEP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1600 720 0 0 {name=l36 lab=RESET}
C {lab_wire.sym} -1560 670 3 0 {name=l37 lab=DONEP}
C {sky130_fd_pr/nfet_01v8.sym} -1600 1120 0 0 {name=MDONEN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1620 1120 0 0 {name=l38 lab=SET}
C {sky130_fd_pr/nfet_01v8.sym} -1440 1120 0 0 {name=MDONEN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1460 1120 0 0 {name=l39 lab=RESET}
C {lab_wire.sym} -1500 1050 0 0 {name=l40 lab=DONEB}
C {sky130_fd_pr/pfet_01v8.sym} -1240 620 0 0 {name=MDLP1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1260 620 0 0 {name=l41 lab=DONEB}
C {sky130_fd_pr/pfet_01v8.sym} -1080 620 0 0 {name=MDLP2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1100 620 0 0 {name=l42 lab=ARM}
C {sky130_fd_pr/nfet_01v8.sym} -1240 1020 0 0 {name=MDLN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1260 1020 0 0 {name=l43 lab=DONEB}
C {sky130_fd_pr/nfet_01v8.sym} -1240 1120 0 0 {name=MDLN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1260 1120 0 0 {name=l44 lab=ARM}
C {lab_wire.sym} -1220 1070 3 0 {name=l45 lab=DLX}
C {lab_wire.sym} -1220 850 3 0 {name=l46 lab=DONE}
T {SR latch, forced low without CMP_EN} -800 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 620 0 0 {name=MQP1 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {three in series} -650 650 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 620 0 0 {name=l47 lab=RESET}
C {sky130_fd_pr/pfet_01v8.sym} -760 720 0 0 {name=MQP2 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 720 0 0 {name=l48 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} -760 820 0 0 {name=MQP3 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 820 0 0 {name=l49 lab=QB}
C {lab_wire.sym} -740 670 3 0 {name=l50 lab=QP1}
C {lab_wire.sym} -740 770 3 0 {name=l51 lab=QP2}
C {sky130_fd_pr/nfet_01v8.sym} -780 1120 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {latch, minimum} -760 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} -800 1120 0 0 {name=l52 lab=RESET}
C {sky130_fd_pr/nfet_01v8.sym} -620 1120 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 1120 0 0 {name=l53 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} -460 1120 0 0 {name=MQN3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1120 0 0 {name=l54 lab=QB}
C {lab_wire.sym} -520 1050 0 0 {name=l55 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} -220 620 0 0 {name=MQBP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {two in series} -110 650 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 620 0 0 {name=l56 lab=SET}
C {sky130_fd_pr/pfet_01v8.sym} -220 720 0 0 {name=MQBP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 720 0 0 {name=l57 lab=Q}
C {lab_wire.sym} -200 670 3 0 {name=l58 lab=QBP}
C {sky130_fd_pr/nfet_01v8.sym} -240 1120 0 0 {name=MQBN1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 1120 0 0 {name=l59 lab=SET}
C {sky130_fd_pr/nfet_01v8.sym} -80 1120 0 0 {name=MQBN2 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 1120 0 0 {name=l60 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=MOUTP L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {long for leakage} 410 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=MOUTN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the sequencer input} 340 1190 0 0 0.2 0.2 {}
C {lab_wire.sym} 100 1050 0 0 {name=l61 lab=QB}
C {capa.sym} 520 1000 0 0 {name=CWCMP m=1 value=20f device="wire estimate"}
T {wire estimate} 540 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} -1540 -300 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} -1380 -300 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -1220 -300 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} -1380 0 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} -1380 100 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -1380 200 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -1060 -300 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} -1060 200 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -900 -300 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -900 200 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -740 -300 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} -580 -300 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -740 100 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -740 200 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -140 -300 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 140 -300 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -140 -160 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 140 -160 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -140 20 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 140 20 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} -420 -100 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 740 -300 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 740 200 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 900 -300 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 900 200 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} -1560 620 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} -1560 720 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} -1580 1120 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} -1420 1120 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -1220 620 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} -1060 620 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} -1220 1020 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -1220 1120 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} -740 620 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} -740 720 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} -740 820 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -760 1120 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} -600 1120 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -440 1120 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} -200 620 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -200 720 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} -220 1120 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} -60 1120 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 320 620 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 320 1120 0 1 {name=l110 lab=VSS}
N -1800 -420 980 -420 {lab=VDD}
N -1800 340 980 340 {lab=VSS}
N -1740 520 980 520 {lab=VDD}
N -1740 1280 980 1280 {lab=VSS}
N -1540 -330 -1540 -420 {lab=VDD}
N -1540 -270 -1540 -230 {lab=CLKN}
N -1380 -330 -1380 -420 {lab=VDD}
N -1380 -270 -1380 -230 {lab=CLKN}
N -1220 -330 -1220 -420 {lab=VDD}
N -1220 -270 -1220 -230 {lab=CLKN}
N -1540 -230 -1220 -230 {lab=CLKN}
N -1380 30 -1380 70 {lab=GATEX}
N -1380 130 -1380 170 {lab=GATEY}
N -1380 -230 -1380 -30 {lab=CLKN}
N -1380 230 -1380 340 {lab=VSS}
N -1700 -300 -1580 -300 {lab=CLK}
N -1640 -230 -1640 -300 {lab=CLK}
N -1700 100 -1420 100 {lab=CMP_EN}
N -1060 -330 -1060 -420 {lab=VDD}
N -1060 230 -1060 340 {lab=VSS}
N -1220 -230 -1120 -230 {lab=CLKN}
N -1100 -300 -1120 -300 {lab=CLKN}
N -1120 -300 -1120 200 {lab=CLKN}
N -1120 200 -1100 200 {lab=CLKN}
N -1060 -270 -1060 170 {lab=STROBE}
N -900 -330 -900 -420 {lab=VDD}
N -900 230 -900 340 {lab=VSS}
N -900 -270 -900 170 {lab=ENB}
N -740 -330 -740 -420 {lab=VDD}
N -740 -270 -740 -230 {lab=ARM}
N -580 -330 -580 -420 {lab=VDD}
N -580 -270 -580 -230 {lab=ARM}
N -740 -230 -580 -230 {lab=ARM}
N -740 130 -740 170 {lab=ARX}
N -740 -230 -740 70 {lab=ARM}
N -740 230 -740 340 {lab=VSS}
N -140 -330 -140 -420 {lab=VDD}
N 140 -330 140 -420 {lab=VDD}
N -140 -270 -140 -190 {lab=OUTM}
N 140 -270 140 -190 {lab=OUTP}
N -100 -300 -100 -160 {lab=OUTP}
N 100 -300 100 -160 {lab=OUTM}
N -100 -220 140 -220 {lab=OUTP}
N -140 -240 100 -240 {lab=OUTM}
N -140 -130 -140 -10 {lab=XP}
N 140 -130 140 -10 {lab=XN}
N -540 20 -180 20 {lab=INP}
N 540 20 180 20 {lab=INN}
N -140 50 -140 110 {lab=TAIL}
N -140 110 140 110 {lab=TAIL}
N 140 110 140 50 {lab=TAIL}
N 20 150 20 110 {lab=TAIL}
N 20 210 20 340 {lab=VSS}
N -280 -330 -280 -420 {lab=VDD}
N -280 -270 -280 -260 {lab=OUTM}
N -280 -260 -140 -260 {lab=OUTM}
N 280 -330 280 -420 {lab=VDD}
N 280 -270 280 -260 {lab=OUTP}
N 280 -260 140 -260 {lab=OUTP}
N -420 -130 -420 -420 {lab=VDD}
N -420 -70 -420 -60 {lab=XP}
N -420 -60 -140 -60 {lab=XP}
N 420 -130 420 -420 {lab=VDD}
N 420 -70 420 -60 {lab=XN}
N 420 -60 140 -60 {lab=XN}
N 740 -330 740 -360 {lab=OUTP}
N 740 -360 840 -360 {lab=OUTP}
N 840 -360 840 -300 {lab=OUTP}
N 740 230 740 340 {lab=VSS}
N 700 -300 680 -300 {lab=OUTM}
N 680 -300 680 200 {lab=OUTM}
N 680 200 700 200 {lab=OUTM}
N 740 -270 740 170 {lab=SET}
N 900 -330 900 -380 {lab=OUTM}
N 900 -380 680 -380 {lab=OUTM}
N 680 -380 680 -300 {lab=OUTM}
N 900 230 900 340 {lab=VSS}
N 860 -300 840 -300 {lab=OUTP}
N 840 -300 840 200 {lab=OUTP}
N 840 200 860 200 {lab=OUTP}
N 900 -270 900 170 {lab=RESET}
N -1560 650 -1560 690 {lab=DONEP}
N -1560 590 -1560 520 {lab=VDD}
N -1580 1150 -1580 1280 {lab=VSS}
N -1580 1090 -1580 1050 {lab=DONEB}
N -1420 1150 -1420 1280 {lab=VSS}
N -1420 1090 -1420 1050 {lab=DONEB}
N -1580 1050 -1420 1050 {lab=DONEB}
N -1560 750 -1560 1050 {lab=DONEB}
N -1220 590 -1220 520 {lab=VDD}
N -1220 650 -1220 690 {lab=DONE}
N -1060 590 -1060 520 {lab=VDD}
N -1060 650 -1060 690 {lab=DONE}
N -1220 690 -1060 690 {lab=DONE}
N -1220 1050 -1220 1090 {lab=DLX}
N -1220 690 -1220 990 {lab=DONE}
N -1220 1150 -1220 1280 {lab=VSS}
N -740 650 -740 690 {lab=QP1}
N -740 750 -740 790 {lab=QP2}
N -740 590 -740 520 {lab=VDD}
N -760 1150 -760 1280 {lab=VSS}
N -760 1090 -760 1050 {lab=Q}
N -600 1150 -600 1280 {lab=VSS}
N -600 1090 -600 1050 {lab=Q}
N -440 1150 -440 1280 {lab=VSS}
N -440 1090 -440 1050 {lab=Q}
N -760 1050 -440 1050 {lab=Q}
N -740 850 -740 1050 {lab=Q}
N -200 650 -200 690 {lab=QBP}
N -200 590 -200 520 {lab=VDD}
N -220 1150 -220 1280 {lab=VSS}
N -220 1090 -220 1050 {lab=QB}
N -60 1150 -60 1280 {lab=VSS}
N -60 1090 -60 1050 {lab=QB}
N -220 1050 -60 1050 {lab=QB}
N -200 750 -200 1050 {lab=QB}
N 320 590 320 520 {lab=VDD}
N 320 1150 320 1280 {lab=VSS}
N 280 620 240 620 {lab=QB}
N 240 620 240 1120 {lab=QB}
N 240 1120 280 1120 {lab=QB}
N -60 1050 240 1050 {lab=QB}
N 320 650 320 1090 {lab=CMP}
N 320 900 1000 900 {lab=CMP}
N 520 970 520 900 {lab=CMP}
N 520 1030 520 1280 {lab=VSS}
T {wire estimates on the stack nodes, 2 fF each:} -1700 1325 0 0 0.2 0.2 {}
T {a short local wire and the shared diffusion of two stacked devices} -1700 1340 0 0 0.2 0.2 {}
C {capa.sym} -1680 1420 0 0 {name=CWARX m=1 value=2f device="wire estimate"}
C {lab_pin.sym} -1680 1390 0 0 {name=l200 sig_type=std_logic lab=ARX}
C {capa.sym} -1600 1420 0 0 {name=CWGATEX m=1 value=2f device="wire estimate"}
C {lab_pin.sym} -1600 1390 0 0 {name=l201 sig_type=std_logic lab=GATEX}
C {capa.sym} -1520 1420 0 0 {name=CWGATEY m=1 value=2f device="wire estimate"}
C {lab_pin.sym} -1520 1390 0 0 {name=l202 sig_type=std_logic lab=GATEY}
C {capa.sym} -1440 1420 0 0 {name=CWDLX m=1 value=2f device="wire estimate"}
C {lab_pin.sym} -1440 1390 0 0 {name=l203 sig_type=std_logic lab=DLX}
C {capa.sym} -1360 1420 0 0 {name=CWDONEP m=1 value=2f device="wire estimate"}
C {lab_pin.sym} -1360 1390 0 0 {name=l204 sig_type=std_logic lab=DONEP}
N -1680 1450 -1360 1450 {lab=VSS}
C {lab_pin.sym} -1360 1450 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 80 0 0 {name=MPRET L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 80 0 0 {name=l206 lab=STROBE}
C {lab_pin.sym} 640 80 0 1 {name=l207 lab=VDD}
T {TAIL precharge: between strobes the pair is off with} 960 60 0 0 0.2 0.2 {}
T {every terminal at a fixed voltage, so the charge that it holds} 960 80 0 0 0.2 0.2 {}
T {on VHOLD does not follow VOUT (design note on the hold). Minimum} 960 100 0 0 0.2 0.2 {}
T {width lifts TAIL to VDD within about 1 ns of the strobe's end} 960 120 0 0 0.2 0.2 {}
T {(a scratch hold-bench run, fast); more would only load TAIL} 960 140 0 0 0.2 0.2 {}
N 640 50 640 -420 {lab=VDD}
N 640 110 140 110 {lab=TAIL}
