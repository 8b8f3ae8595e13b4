v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1360 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -1340 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 -1320 0 0 {name=p5 lab=TRIM[4:0]}
C {opin.sym} -600 -1300 0 0 {name=p6 lab=IREF}
C {opin.sym} -600 -1280 0 0 {name=p7 lab=ICASC}
C {opin.sym} -600 -1260 0 0 {name=p8 lab=IBIAS}
T {enable and trim inverters} -600 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -1100 0 0 {name=MENP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -1130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -1100 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} -480 -1070 0 1 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -480 -1100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -1000 0 0 {name=MENN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -1030 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -520 -1000 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} -480 -970 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -1000 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1100 0 0 {name=MTP[4:0] L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -1100 0 0 {name=l18 sig_type=std_logic lab=TRIM[4:0]}
C {lab_pin.sym} -280 -1070 0 1 {name=l19 sig_type=std_logic lab=TRIMB[4:0]}
C {lab_pin.sym} -280 -1100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1000 0 0 {name=MTN[4:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -1030 0 1 {name=l21 sig_type=std_logic lab=TRIMB[4:0]}
C {lab_pin.sym} -320 -1000 0 0 {name=l22 sig_type=std_logic lab=TRIM[4:0]}
C {lab_pin.sym} -280 -970 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -1000 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {res_high_po string, 1.41 um wide for the trim range at crossed corners} 0 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=R0 W=1.41 L=2.074 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l25 sig_type=std_logic lab=T0}
C {lab_pin.sym} 0 -1070 0 1 {name=l26 sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 -1100 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {1% step} 40 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1000 0 0 {name=R1 W=1.41 L=1.997 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l28 sig_type=std_logic lab=T1}
C {lab_pin.sym} 0 -970 0 1 {name=l29 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 -1000 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -900 0 0 {name=R2 W=1.41 L=1.924 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 1 {name=l31 sig_type=std_logic lab=T2}
C {lab_pin.sym} 0 -870 0 1 {name=l32 sig_type=std_logic lab=T3}
C {lab_pin.sym} -20 -900 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R3 W=1.41 L=1.853 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 1 {name=l34 sig_type=std_logic lab=T3}
C {lab_pin.sym} 0 -770 0 1 {name=l35 sig_type=std_logic lab=T4}
C {lab_pin.sym} -20 -800 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -700 0 0 {name=R4 W=1.41 L=1.784 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l37 sig_type=std_logic lab=T4}
C {lab_pin.sym} 0 -670 0 1 {name=l38 sig_type=std_logic lab=T5}
C {lab_pin.sym} -20 -700 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=R5 W=1.41 L=1.718 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l40 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 -570 0 1 {name=l41 sig_type=std_logic lab=T6}
C {lab_pin.sym} -20 -600 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R6 W=1.41 L=1.653 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l43 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 -470 0 1 {name=l44 sig_type=std_logic lab=T7}
C {lab_pin.sym} -20 -500 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R7 W=1.41 L=1.591 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l46 sig_type=std_logic lab=T7}
C {lab_pin.sym} 0 -370 0 1 {name=l47 sig_type=std_logic lab=T8}
C {lab_pin.sym} -20 -400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R8 W=1.41 L=1.531 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l49 sig_type=std_logic lab=T8}
C {lab_pin.sym} 0 -270 0 1 {name=l50 sig_type=std_logic lab=T9}
C {lab_pin.sym} -20 -300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R9 W=1.41 L=1.473 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l52 sig_type=std_logic lab=T9}
C {lab_pin.sym} 0 -170 0 1 {name=l53 sig_type=std_logic lab=T10}
C {lab_pin.sym} -20 -200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -1100 0 0 {name=R10 W=1.41 L=1.416 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -1130 0 1 {name=l55 sig_type=std_logic lab=T10}
C {lab_pin.sym} 150 -1070 0 1 {name=l56 sig_type=std_logic lab=T11}
C {lab_pin.sym} 130 -1100 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -1000 0 0 {name=R11 W=1.41 L=1.362 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -1030 0 1 {name=l58 sig_type=std_logic lab=T11}
C {lab_pin.sym} 150 -970 0 1 {name=l59 sig_type=std_logic lab=T12}
C {lab_pin.sym} 130 -1000 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -900 0 0 {name=R12 W=1.41 L=1.309 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -930 0 1 {name=l61 sig_type=std_logic lab=T12}
C {lab_pin.sym} 150 -870 0 1 {name=l62 sig_type=std_logic lab=T13}
C {lab_pin.sym} 130 -900 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -800 0 0 {name=R13 W=1.41 L=1.258 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -830 0 1 {name=l64 sig_type=std_logic lab=T13}
C {lab_pin.sym} 150 -770 0 1 {name=l65 sig_type=std_logic lab=T14}
C {lab_pin.sym} 130 -800 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -700 0 0 {name=R14 W=1.41 L=1.208 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -730 0 1 {name=l67 sig_type=std_logic lab=T14}
C {lab_pin.sym} 150 -670 0 1 {name=l68 sig_type=std_logic lab=T15}
C {lab_pin.sym} 130 -700 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -600 0 0 {name=R15 W=1.41 L=1.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -630 0 1 {name=l70 sig_type=std_logic lab=T15}
C {lab_pin.sym} 150 -570 0 1 {name=l71 sig_type=std_logic lab=T16}
C {lab_pin.sym} 130 -600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -500 0 0 {name=R16 W=1.41 L=1.113 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -530 0 1 {name=l73 sig_type=std_logic lab=T16}
C {lab_pin.sym} 150 -470 0 1 {name=l74 sig_type=std_logic lab=T17}
C {lab_pin.sym} 130 -500 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -400 0 0 {name=R17 W=1.41 L=1.067 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -430 0 1 {name=l76 sig_type=std_logic lab=T17}
C {lab_pin.sym} 150 -370 0 1 {name=l77 sig_type=std_logic lab=T18}
C {lab_pin.sym} 130 -400 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -300 0 0 {name=R18 W=1.41 L=1.023 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -330 0 1 {name=l79 sig_type=std_logic lab=T18}
C {lab_pin.sym} 150 -270 0 1 {name=l80 sig_type=std_logic lab=T19}
C {lab_pin.sym} 130 -300 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 -200 0 0 {name=R19 W=1.41 L=0.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -230 0 1 {name=l82 sig_type=std_logic lab=T19}
C {lab_pin.sym} 150 -170 0 1 {name=l83 sig_type=std_logic lab=T20}
C {lab_pin.sym} 130 -200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -1100 0 0 {name=R20 W=1.41 L=0.939 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -1130 0 1 {name=l85 sig_type=std_logic lab=T20}
C {lab_pin.sym} 300 -1070 0 1 {name=l86 sig_type=std_logic lab=T21}
C {lab_pin.sym} 280 -1100 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -1000 0 0 {name=R21 W=1.41 L=0.898 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -1030 0 1 {name=l88 sig_type=std_logic lab=T21}
C {lab_pin.sym} 300 -970 0 1 {name=l89 sig_type=std_logic lab=T22}
C {lab_pin.sym} 280 -1000 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -900 0 0 {name=R22 W=1.41 L=0.859 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -930 0 1 {name=l91 sig_type=std_logic lab=T22}
C {lab_pin.sym} 300 -870 0 1 {name=l92 sig_type=std_logic lab=T23}
C {lab_pin.sym} 280 -900 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -800 0 0 {name=R23 W=1.41 L=0.821 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -830 0 1 {name=l94 sig_type=std_logic lab=T23}
C {lab_pin.sym} 300 -770 0 1 {name=l95 sig_type=std_logic lab=T24}
C {lab_pin.sym} 280 -800 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -700 0 0 {name=R24 W=1.41 L=0.784 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -730 0 1 {name=l97 sig_type=std_logic lab=T24}
C {lab_pin.sym} 300 -670 0 1 {name=l98 sig_type=std_logic lab=T25}
C {lab_pin.sym} 280 -700 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=R25 W=1.41 L=0.747 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l100 sig_type=std_logic lab=T25}
C {lab_pin.sym} 300 -570 0 1 {name=l101 sig_type=std_logic lab=T26}
C {lab_pin.sym} 280 -600 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R26 W=1.41 L=0.712 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -530 0 1 {name=l103 sig_type=std_logic lab=T26}
C {lab_pin.sym} 300 -470 0 1 {name=l104 sig_type=std_logic lab=T27}
C {lab_pin.sym} 280 -500 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R27 W=1.41 L=0.678 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 1 {name=l106 sig_type=std_logic lab=T27}
C {lab_pin.sym} 300 -370 0 1 {name=l107 sig_type=std_logic lab=T28}
C {lab_pin.sym} 280 -400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R28 W=1.41 L=0.645 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 1 {name=l109 sig_type=std_logic lab=T28}
C {lab_pin.sym} 300 -270 0 1 {name=l110 sig_type=std_logic lab=T29}
C {lab_pin.sym} 280 -300 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R29 W=1.41 L=0.612 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 1 {name=l112 sig_type=std_logic lab=T29}
C {lab_pin.sym} 300 -170 0 1 {name=l113 sig_type=std_logic lab=T30}
C {lab_pin.sym} 280 -200 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 -1100 0 0 {name=R30 W=1.41 L=0.581 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -1130 0 1 {name=l115 sig_type=std_logic lab=T30}
C {lab_pin.sym} 450 -1070 0 1 {name=l116 sig_type=std_logic lab=T31}
C {lab_pin.sym} 430 -1100 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1100 0 0 {name=RB[3:0] W=1.41 L=49.688 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1130 0 1 {name=l118 sig_type=std_logic lab=T31,SB3,SB2,SB1}
C {lab_pin.sym} 600 -1070 0 1 {name=l119 sig_type=std_logic lab=SB3,SB2,SB1,VSS}
C {lab_pin.sym} 580 -1100 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {R(T31) = VREF / 1.15 Inom} 640 -1150 0 0 0.2 0.2 {}
T {binary tap tree, sense path only} 1000 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -1000 0 0 {name=MS0[31:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 1 {name=l121 sig_type=std_logic lab=T31,T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {lab_pin.sym} 1080 -1000 0 0 {name=l122 sig_type=std_logic lab=TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0],TRIM[0],TRIMB[0]}
C {lab_pin.sym} 1120 -970 0 1 {name=l123 sig_type=std_logic lab=S1_15,S1_15,S1_14,S1_14,S1_13,S1_13,S1_12,S1_12,S1_11,S1_11,S1_10,S1_10,S1_9,S1_9,S1_8,S1_8,S1_7,S1_7,S1_6,S1_6,S1_5,S1_5,S1_4,S1_4,S1_3,S1_3,S1_2,S1_2,S1_1,S1_1,S1_0,S1_0}
C {lab_pin.sym} 1120 -1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {no current, size only for leakage} 1160 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1000 0 0 {name=MS1[15:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 1 {name=l125 sig_type=std_logic lab=S1_15,S1_14,S1_13,S1_12,S1_11,S1_10,S1_9,S1_8,S1_7,S1_6,S1_5,S1_4,S1_3,S1_2,S1_1,S1_0}
C {lab_pin.sym} 1280 -1000 0 0 {name=l126 sig_type=std_logic lab=TRIM[1],TRIMB[1],TRIM[1],TRIMB[1],TRIM[1],TRIMB[1],TRIM[1],TRIMB[1],TRIM[1],TRIMB[1],TRIM[1],TRIMB[1],TRIM[1],TRIMB[1],TRIM[1],TRIMB[1]}
C {lab_pin.sym} 1320 -970 0 1 {name=l127 sig_type=std_logic lab=S2_7,S2_7,S2_6,S2_6,S2_5,S2_5,S2_4,S2_4,S2_3,S2_3,S2_2,S2_2,S2_1,S2_1,S2_0,S2_0}
C {lab_pin.sym} 1320 -1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1000 0 0 {name=MS2[7:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -1030 0 1 {name=l129 sig_type=std_logic lab=S2_7,S2_6,S2_5,S2_4,S2_3,S2_2,S2_1,S2_0}
C {lab_pin.sym} 1480 -1000 0 0 {name=l130 sig_type=std_logic lab=TRIM[2],TRIMB[2],TRIM[2],TRIMB[2],TRIM[2],TRIMB[2],TRIM[2],TRIMB[2]}
C {lab_pin.sym} 1520 -970 0 1 {name=l131 sig_type=std_logic lab=S3_3,S3_3,S3_2,S3_2,S3_1,S3_1,S3_0,S3_0}
C {lab_pin.sym} 1520 -1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1000 0 0 {name=MS3[3:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 1 {name=l133 sig_type=std_logic lab=S3_3,S3_2,S3_1,S3_0}
C {lab_pin.sym} 1680 -1000 0 0 {name=l134 sig_type=std_logic lab=TRIM[3],TRIMB[3],TRIM[3],TRIMB[3]}
C {lab_pin.sym} 1720 -970 0 1 {name=l135 sig_type=std_logic lab=S4_1,S4_1,S4_0,S4_0}
C {lab_pin.sym} 1720 -1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1000 0 0 {name=MS4[1:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 1 {name=l137 sig_type=std_logic lab=S4_1,S4_0}
C {lab_pin.sym} 1880 -1000 0 0 {name=l138 sig_type=std_logic lab=TRIM[4],TRIMB[4]}
C {lab_pin.sym} 1920 -970 0 1 {name=l139 sig_type=std_logic lab=FBT,FBT}
C {lab_pin.sym} 1920 -1000 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {ammeter.sym} 2200 -1000 0 0 {name=VLOOP savecurrent=false spice_ignore=0}
C {lab_pin.sym} 2200 -1030 0 1 {name=l141 sig_type=std_logic lab=FBT}
C {lab_pin.sym} 2200 -970 0 1 {name=l142 sig_type=std_logic lab=FB}
T {0 V loop break for the stability testbench} 2240 -1060 0 0 0.2 0.2 {}
T {two-stage Miller op-amp, PMOS pair} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MTAIL L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l144 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 120 130 0 1 {name=l145 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 100 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {wide for 0.18 V headroom at ss and 1.62 V} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M1 L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l147 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 250 0 0 {name=l148 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 280 0 1 {name=l149 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 20 250 0 1 {name=l150 sig_type=std_logic lab=TAIL}
T {short and wide for a low threshold at 0.6 V common mode} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=M2 L=0.35 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l151 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 250 0 0 {name=l152 sig_type=std_logic lab=FB}
C {lab_pin.sym} 220 280 0 1 {name=l153 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 250 0 1 {name=l154 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l155 sig_type=std_logic lab=N1D}
C {lab_pin.sym} -20 400 0 0 {name=l156 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 20 430 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {first-stage mirror load, L=2 for matching and gain} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 1 {name=l159 sig_type=std_logic lab=N1}
C {lab_pin.sym} 180 400 0 0 {name=l160 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 220 430 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M6 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l163 sig_type=std_logic lab=PG}
C {lab_pin.sym} 430 400 0 0 {name=l164 sig_type=std_logic lab=N1}
C {lab_pin.sym} 470 430 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {8x M4 for zero systematic offset} 510 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 100 0 0 {name=MLOAD[3:0] L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 100 0 0 {name=l168 sig_type=std_logic lab=PB}
C {lab_pin.sym} 470 130 0 1 {name=l169 sig_type=std_logic lab=PG}
C {lab_pin.sym} 470 100 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {4x the tail} 510 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 650 250 0 0 {name=RZ W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 220 0 1 {name=l171 sig_type=std_logic lab=N1}
C {lab_pin.sym} 650 280 0 1 {name=l172 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 630 250 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {nulls the right-half-plane zero} 690 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 400 0 0 {name=CC model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 370 0 1 {name=l174 sig_type=std_logic lab=CX}
C {lab_pin.sym} 650 430 0 1 {name=l175 sig_type=std_logic lab=CZ}
T {sized for the whole loop with the pass gain} 690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MCSP L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l176 sig_type=std_logic lab=PG}
C {lab_pin.sym} 780 250 0 0 {name=l177 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 280 0 1 {name=l178 sig_type=std_logic lab=CX}
C {lab_pin.sym} 820 250 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MCSN L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l180 sig_type=std_logic lab=CX}
C {lab_pin.sym} 780 400 0 0 {name=l181 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 430 0 1 {name=l182 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 400 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {opens CC in power-down so it wakes near 0 V} 860 350 0 0 0.2 0.2 {}
T {load bias from the string current} 800 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MCOPY L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l185 sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 130 0 1 {name=l186 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 100 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNB1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l188 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 250 0 0 {name=l189 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 280 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MNB2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l192 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1080 250 0 0 {name=l193 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1120 280 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPB L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 100 0 0 {name=l197 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 130 0 1 {name=l198 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 100 0 1 {name=l199 sig_type=std_logic lab=VDD}
T {low overdrive for the load} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=MNB3 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l200 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 1280 250 0 0 {name=l201 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 280 0 1 {name=l202 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1320 250 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {2x MNB1, near 1 uA after degeneration} 1360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 400 0 0 {name=RDEG W=1.41 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 370 0 1 {name=l204 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1300 430 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {degeneration keeps the tail from tracking PG as fast as the load} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPBT L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l208 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 1320 130 0 1 {name=l209 sig_type=std_logic lab=PBT}
C {lab_pin.sym} 1320 100 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {pass device and copies, one 2/2 unit each 1.11 uA} 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MPASS[9:0] L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 100 0 0 {name=l212 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1520 130 0 1 {name=l213 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1520 100 0 1 {name=l214 sig_type=std_logic lab=VDD}
T {10 units for the string} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MIREF[39:0] L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 100 0 0 {name=l216 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1720 130 0 1 {name=l217 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1720 100 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {4x string, L=2 keeps the drain error near 0.5%} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MICASC[8:0] L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 100 0 0 {name=l220 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1920 130 0 1 {name=l221 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 1920 100 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {10 uA} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MIBIAS[8:0] L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 100 0 0 {name=l224 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2120 130 0 1 {name=l225 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 100 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {10 uA} 2160 50 0 0 0.2 0.2 {}
T {start-up} 1400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MSUP L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l228 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 430 0 1 {name=l229 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1520 400 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {weak pull-up} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MSUN L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l231 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1680 400 0 0 {name=l232 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1720 430 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l234 sig_type=std_logic lab=VSS}
T {4x MNB1} 1760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MSU L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l235 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1880 400 0 0 {name=l236 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1920 430 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MSUD L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {start-up off while EN is low, minimum} 2140 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 370 0 1 {name=l239 sig_type=std_logic lab=SY}
C {lab_pin.sym} 2080 400 0 0 {name=l240 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 430 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {power-down clamps} 0 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 650 0 0 {name=MPDG L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 650 0 0 {name=l244 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 680 0 1 {name=l245 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 650 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 650 0 0 {name=MPDB[1:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 650 0 0 {name=l248 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 680 0 1 {name=l249 sig_type=std_logic lab=PB,PBT}
C {lab_pin.sym} 320 650 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 650 0 0 {name=MPDN[3:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l251 sig_type=std_logic lab=N1,N1D,NB,CX}
C {lab_pin.sym} 480 650 0 0 {name=l252 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 680 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 650 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {wire loads} 800 550 0 0 0.2 0.2 {}
C {capa.sym} 900 650 0 0 {name=CW1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 620 0 1 {name=l255 sig_type=std_logic lab=PG}
C {lab_pin.sym} 900 680 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {wire estimate} 940 600 0 0 0.2 0.2 {}
C {capa.sym} 1050 650 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1050 620 0 1 {name=l257 sig_type=std_logic lab=FBT}
C {lab_pin.sym} 1050 680 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {wire estimate} 1090 600 0 0 0.2 0.2 {}
C {capa.sym} 1200 650 0 0 {name=CW3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 620 0 1 {name=l259 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1200 680 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {wire estimate} 1240 600 0 0 0.2 0.2 {}
C {capa.sym} 1350 650 0 0 {name=CW4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1350 620 0 1 {name=l261 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 1350 680 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {wire estimate} 1390 600 0 0 0.2 0.2 {}
C {capa.sym} 1500 650 0 0 {name=CW5 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 620 0 1 {name=l263 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1500 680 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {wire estimate} 1540 600 0 0 0.2 0.2 {}
