v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -1180 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -1160 0 0 {name=p_EN lab=EN}
C {ipin.sym} -400 -1140 0 0 {name=p_VCSS lab=VCSS}
C {ipin.sym} -400 -1120 0 0 {name=p_VREF lab=VREF}
C {ipin.sym} -400 -1100 0 0 {name=p_IBIAS lab=IBIAS}
C {ipin.sym} -400 -1080 0 0 {name=p_RST lab=RST}
C {ipin.sym} -400 -1060 0 0 {name=p_SAMPLE lab=SAMPLE}
C {opin.sym} -400 -1040 0 0 {name=p_VOUT lab=VOUT}
C {opin.sym} -400 -1020 0 0 {name=p_VHOLD lab=VHOLD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=MBIAS L=2 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VSS}
T {IBIAS diode, 1 um fingers throughout} 40 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -720 0 0 {name=MSINK1 L=2 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -750 0 1 {name=l5 lab=FOLD1}
C {lab_pin.sym} -20 -720 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 -690 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -720 0 1 {name=l8 lab=VSS}
T {16 uA, 4 uA left for the cascode} 40 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MSINK2 L=2 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l9 lab=FOLD2}
C {lab_pin.sym} -20 -540 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 20 -510 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -540 0 1 {name=l12 lab=VSS}
T {16 uA, 4 uA left for the cascode} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=MTAILREF L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l13 lab=PTAIL}
C {lab_pin.sym} -20 -360 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 20 -330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l16 lab=VSS}
T {2 uA} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MTAILD L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -180 0 0 {name=l18 lab=PTAIL}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=PTAIL}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=VDD}
T {one 2 um finger of the tail} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL L=0.5 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=PTAIL}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
T {24 uA sets tau, wide for 0.2 V headroom} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MNCASREF L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l26 lab=PTAIL}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=NCAS}
C {lab_pin.sym} 20 180 0 1 {name=l28 lab=VDD}
T {2 uA} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNCASD L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=NCAS}
C {lab_pin.sym} -20 360 0 0 {name=l30 lab=NCAS}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=NCASLOW}
C {lab_pin.sym} 20 360 0 1 {name=l32 lab=VSS}
T {same L as cascodes, tracks their threshold} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -900 0 0 {name=MNCASLOW L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -930 0 1 {name=l33 lab=NCASLOW}
C {lab_pin.sym} 300 -900 0 0 {name=l34 lab=NCAS}
C {lab_pin.sym} 340 -870 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 340 -900 0 1 {name=l36 lab=VSS}
T {sets fold nodes near 0.3 V} 360 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -720 0 0 {name=MINP L=0.18 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -750 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 300 -720 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 340 -690 0 1 {name=l39 lab=FOLD1}
C {lab_pin.sym} 340 -720 0 1 {name=l40 lab=TAIL}
T {short L, the PMOS threshold leaves little headroom} 360 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -540 0 0 {name=MINM L=0.18 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -570 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 300 -540 0 0 {name=l42 lab=INM}
C {lab_pin.sym} 340 -510 0 1 {name=l43 lab=FOLD2}
C {lab_pin.sym} 340 -540 0 1 {name=l44 lab=TAIL}
T {short L, the PMOS threshold leaves little headroom} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -360 0 0 {name=MCASN1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -390 0 1 {name=l45 lab=PMIR}
C {lab_pin.sym} 300 -360 0 0 {name=l46 lab=NCAS}
C {lab_pin.sym} 340 -330 0 1 {name=l47 lab=FOLD1}
C {lab_pin.sym} 340 -360 0 1 {name=l48 lab=VSS}
T {cascode, 4 uA branch} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 0 {name=MCASN2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -210 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 300 -180 0 0 {name=l50 lab=NCAS}
C {lab_pin.sym} 340 -150 0 1 {name=l51 lab=FOLD2}
C {lab_pin.sym} 340 -180 0 1 {name=l52 lab=VSS}
T {cascode, 4 uA branch} 360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MLOAD1 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l54 lab=PMIR}
C {lab_pin.sym} 340 30 0 1 {name=l55 lab=PMIR}
C {lab_pin.sym} 340 0 0 1 {name=l56 lab=VDD}
T {long, its ro sets the gain} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 180 0 0 {name=MLOAD2 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 150 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 300 180 0 0 {name=l58 lab=PMIR}
C {lab_pin.sym} 340 210 0 1 {name=l59 lab=VOUT}
C {lab_pin.sym} 340 180 0 1 {name=l60 lab=VDD}
T {long, its ro sets the gain} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 360 0 0 {name=MRESET L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l61 lab=VOUT}
C {lab_pin.sym} 300 360 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 340 390 0 1 {name=l63 lab=INM}
C {lab_pin.sym} 340 360 0 1 {name=l64 lab=VSS}
T {1 um keeps its pole above the reset-loop UGF} 360 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -900 0 0 {name=MSAMPN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -930 0 1 {name=l65 lab=VOUT}
C {lab_pin.sym} 620 -900 0 0 {name=l66 lab=SAMPLE}
C {lab_pin.sym} 660 -870 0 1 {name=l67 lab=VHOLD}
C {lab_pin.sym} 660 -900 0 1 {name=l68 lab=VSS}
T {minimum, for pedestal} 680 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -720 0 0 {name=MSAMPP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -750 0 1 {name=l69 lab=VOUT}
C {lab_pin.sym} 620 -720 0 0 {name=l70 lab=SAMPLEB}
C {lab_pin.sym} 660 -690 0 1 {name=l71 lab=VHOLD}
C {lab_pin.sym} 660 -720 0 1 {name=l72 lab=VDD}
T {minimum, for pedestal} 680 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -540 0 0 {name=MSINVN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -570 0 1 {name=l73 lab=SAMPLEB}
C {lab_pin.sym} 620 -540 0 0 {name=l74 lab=SAMPLE}
C {lab_pin.sym} 660 -510 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 660 -540 0 1 {name=l76 lab=VSS}
T {logic, minimum} 680 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -360 0 0 {name=MSINVP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -390 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 620 -360 0 0 {name=l78 lab=SAMPLE}
C {lab_pin.sym} 660 -330 0 1 {name=l79 lab=SAMPLEB}
C {lab_pin.sym} 660 -360 0 1 {name=l80 lab=VDD}
T {logic, twice N} 680 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -180 0 0 {name=MENINVN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -210 0 1 {name=l81 lab=ENB}
C {lab_pin.sym} 620 -180 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 660 -150 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 660 -180 0 1 {name=l84 lab=VSS}
T {logic, minimum} 680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MENINVP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 660 30 0 1 {name=l87 lab=ENB}
C {lab_pin.sym} 660 0 0 1 {name=l88 lab=VDD}
T {logic, twice N} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 180 0 0 {name=MOFFBIAS L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 150 0 1 {name=l89 lab=IBIAS}
C {lab_pin.sym} 620 180 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 660 210 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 660 180 0 1 {name=l92 lab=VSS}
T {off-state clamp, 0.5 um for leakage} 680 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 360 0 0 {name=MOFFNCAS L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l93 lab=NCAS}
C {lab_pin.sym} 620 360 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 660 390 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 660 360 0 1 {name=l96 lab=VSS}
T {off-state clamp, 0.5 um for leakage} 680 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -900 0 0 {name=MOFFTAIL L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -930 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 940 -900 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 980 -870 0 1 {name=l99 lab=PTAIL}
C {lab_pin.sym} 980 -900 0 1 {name=l100 lab=VDD}
T {off-state clamp, 0.5 um for leakage} 1000 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -720 0 0 {name=MOFFMIR L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -750 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 940 -720 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 980 -690 0 1 {name=l103 lab=PMIR}
C {lab_pin.sym} 980 -720 0 1 {name=l104 lab=VDD}
T {off-state clamp, 0.5 um for leakage} 1000 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -540 0 0 {name=MOFFOUT L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 940 -540 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 980 -510 0 1 {name=l107 lab=VOUT}
C {lab_pin.sym} 980 -540 0 1 {name=l108 lab=VDD}
T {off-state clamp, 0.5 um for leakage} 1000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=MOFFINM L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -390 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 940 -360 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 980 -330 0 1 {name=l111 lab=INM}
C {lab_pin.sym} 980 -360 0 1 {name=l112 lab=VDD}
T {long, its leak lands on C_F} 1000 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -180 0 0 {name=CINA model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -210 0 0 {name=l113 lab=CMID}
C {lab_pin.sym} 960 -150 0 0 {name=l114 lab=VCSS}
T {4 pF, C_IN half} 1000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CINB model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l115 lab=INM}
C {lab_pin.sym} 960 30 0 0 {name=l116 lab=CMID}
T {4 pF, C_IN half} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 180 0 0 {name=CF model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 150 0 0 {name=l117 lab=INM}
C {lab_pin.sym} 960 210 0 0 {name=l118 lab=VOUT}
T {1 pF, gain 2} 1000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 360 0 0 {name=CH model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 330 0 0 {name=l119 lab=VHOLD}
C {lab_pin.sym} 960 390 0 0 {name=l120 lab=VSS}
T {2 pF hold} 1000 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -900 0 0 {name=CM model=cap_mim_m3_1 W=25.64 L=25.64 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -930 0 0 {name=l121 lab=VOUT}
C {lab_pin.sym} 1280 -870 0 0 {name=l122 lab=VSS}
T {matches VOUT to VHOLD} 1320 -860 0 0 0.2 0.2 {}
C {capa.sym} 1280 -720 0 0 {name=CWOUT m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -750 0 0 {name=l123 lab=VOUT}
C {lab_pin.sym} 1280 -690 0 0 {name=l124 lab=VSS}
T {wire estimate} 1320 -680 0 0 0.2 0.2 {}
C {capa.sym} 1280 -540 0 0 {name=CWHOLD m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -570 0 0 {name=l125 lab=VHOLD}
C {lab_pin.sym} 1280 -510 0 0 {name=l126 lab=VSS}
T {wire estimate} 1320 -500 0 0 0.2 0.2 {}
C {capa.sym} 1280 -360 0 0 {name=CWSENSE m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -390 0 0 {name=l127 lab=VCSS}
C {lab_pin.sym} 1280 -330 0 0 {name=l128 lab=VSS}
T {wire estimate} 1320 -320 0 0 0.2 0.2 {}
C {capa.sym} 1280 -180 0 0 {name=CWBIAS m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -210 0 0 {name=l129 lab=IBIAS}
C {lab_pin.sym} 1280 -150 0 0 {name=l130 lab=VSS}
T {wire estimate} 1320 -140 0 0 0.2 0.2 {}
C {capa.sym} 1280 0 0 0 {name=CWREF m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 -30 0 0 {name=l131 lab=VREF}
C {lab_pin.sym} 1280 30 0 0 {name=l132 lab=VSS}
T {wire estimate} 1320 40 0 0 0.2 0.2 {}
