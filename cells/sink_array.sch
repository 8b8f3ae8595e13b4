v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -960 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -940 0 0 {name=p4 lab=B[5:0]}
C {iopin.sym} -600 -920 0 0 {name=p5 lab=IREF}
C {iopin.sym} -600 -900 0 0 {name=p6 lab=ICASC}
C {iopin.sym} -600 -880 0 0 {name=p7 lab=SINK}
T {enable inverter} -600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -700 0 0 {name=MENP L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -730 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -700 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} -480 -670 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -480 -700 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -550 0 0 {name=MENN L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -580 0 1 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -520 -550 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} -480 -520 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -550 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {bit NAND with EN} -300 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=MNAP[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -730 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -700 0 0 {name=l17 sig_type=std_logic lab=B[5:0]}
C {lab_pin.sym} -180 -670 0 1 {name=l18 sig_type=std_logic lab=BN[5:0]}
C {lab_pin.sym} -180 -700 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MNEP[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -670 0 1 {name=l22 sig_type=std_logic lab=BN[5:0]}
C {lab_pin.sym} 20 -700 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -550 0 0 {name=MNAN[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -580 0 1 {name=l24 sig_type=std_logic lab=BN[5:0]}
C {lab_pin.sym} -220 -550 0 0 {name=l25 sig_type=std_logic lab=B[5:0]}
C {lab_pin.sym} -180 -520 0 1 {name=l26 sig_type=std_logic lab=BX[5:0]}
C {lab_pin.sym} -180 -550 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MNEN[5:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l28 sig_type=std_logic lab=BX[5:0]}
C {lab_pin.sym} -20 -550 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -520 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -550 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {cascode-gate drivers on the ICASC line} 200 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MDP[5:0] L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l32 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 280 -700 0 0 {name=l33 sig_type=std_logic lab=BN[5:0]}
C {lab_pin.sym} 320 -670 0 1 {name=l34 sig_type=std_logic lab=CG[5:0]}
C {lab_pin.sym} 320 -700 0 1 {name=l35 sig_type=std_logic lab=ICASC}
T {well on ICASC, no body effect} 360 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -550 0 0 {name=MDN[5:0] L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l36 sig_type=std_logic lab=CG[5:0]}
C {lab_pin.sym} 280 -550 0 0 {name=l37 sig_type=std_logic lab=BN[5:0]}
C {lab_pin.sym} 320 -520 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -550 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {63 units in binary groups} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -550 0 0 {name=MU[62:0] L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -580 0 1 {name=l40 sig_type=std_logic lab=UM5*32,UM4*16,UM3*8,UM2*4,UM1*2,UM0}
C {lab_pin.sym} 680 -550 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 720 -520 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -550 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {16 um^2 at 0.27 V overdrive for 1.5% unit mismatch} 760 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -700 0 0 {name=MC[62:0] L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l44 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 680 -700 0 0 {name=l45 sig_type=std_logic lab=CG[5]*32,CG[4]*16,CG[3]*8,CG[2]*4,CG[1]*2,CG[0]}
C {lab_pin.sym} 720 -670 0 1 {name=l46 sig_type=std_logic lab=UM5*32,UM4*16,UM3*8,UM2*4,UM1*2,UM0}
C {lab_pin.sym} 720 -700 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {4x unit width, overdrive under 0.1 V} 760 -750 0 0 0.2 0.2 {}
T {master, 4 units} 1000 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -550 0 0 {name=MM[3:0] L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {each a unit, four for the master mismatch} 1140 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -580 0 1 {name=l48 sig_type=std_logic lab=UMM}
C {lab_pin.sym} 1080 -550 0 0 {name=l49 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1120 -520 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -700 0 0 {name=MMC[3:0] L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 1 {name=l52 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1080 -700 0 0 {name=l53 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 1120 -670 0 1 {name=l54 sig_type=std_logic lab=UMM}
C {lab_pin.sym} 1120 -700 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {same drain voltage as the units} 1160 -750 0 0 0.2 0.2 {}
T {cascode bias replica} 1400 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -700 0 0 {name=MRC L=1 W=32.4 nf=1 ad=9.396 as=9.396 pd=65.38 ps=65.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l56 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 1480 -700 0 0 {name=l57 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 1520 -670 0 1 {name=l58 sig_type=std_logic lab=UMR}
C {lab_pin.sym} 1520 -700 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {cascode density at 10 uA, same body effect} 1560 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -550 0 0 {name=MRS L=2.7 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -580 0 1 {name=l60 sig_type=std_logic lab=UMR}
C {lab_pin.sym} 1480 -550 0 0 {name=l61 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 1520 -520 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -550 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {triode, sets unit Vds near 0.33 V} 1560 -600 0 0 0.2 0.2 {}
T {dummies} 1800 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -550 0 0 {name=MDU[3:0] L=2.7 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -580 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -550 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -520 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -550 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -700 0 0 {name=MDC[3:0] L=1 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -700 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -670 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -700 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {power-down clamps} -600 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=MPD[1:0] L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=l72 sig_type=std_logic lab=IREF,ICASC}
C {lab_pin.sym} -520 -300 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -480 -270 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -300 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {wire loads} 0 -400 0 0 0.2 0.2 {}
C {capa.sym} 100 -300 0 0 {name=CW1 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -330 0 1 {name=l76 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 100 -270 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {wire estimate, gate line over the array} 140 -350 0 0 0.2 0.2 {}
C {capa.sym} 300 -300 0 0 {name=CW2 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -330 0 1 {name=l78 sig_type=std_logic lab=ICASC}
C {lab_pin.sym} 300 -270 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {wire estimate} 340 -350 0 0 0.2 0.2 {}
C {capa.sym} 500 -300 0 0 {name=CW3 m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 -330 0 1 {name=l80 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 500 -270 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {wire estimate} 540 -350 0 0 0.2 0.2 {}
C {capa.sym} 700 -300 0 0 {name=CW4[5:0] m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -330 0 1 {name=l82 sig_type=std_logic lab=CG[5:0]}
C {lab_pin.sym} 700 -270 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {wire estimate} 740 -350 0 0 0.2 0.2 {}
