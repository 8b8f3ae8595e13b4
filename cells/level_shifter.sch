v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VCS}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -740 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -720 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -700 0 0 {name=p6 lab=OUTB}
T {input inverter, core rail} -120 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -640 0 0 {name=MPI L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -670 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -640 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} -80 -610 0 1 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} -80 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -540 0 0 {name=MNI L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -570 0 1 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} -120 -540 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} -80 -510 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -540 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, one gate to drive} -40 -500 0 0 0.2 0.2 {}
T {cross-coupled core} 180 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -640 0 0 {name=MP1 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l9 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 180 -640 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -610 0 1 {name=l11 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 -640 0 1 {name=l12 sig_type=std_logic lab=VCS}
T {long and weak, so the core rail wins} 260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -640 0 0 {name=MP2 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=l13 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 480 -640 0 0 {name=l14 sig_type=std_logic lab=XB}
C {lab_pin.sym} 520 -610 0 1 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 -640 0 1 {name=l16 sig_type=std_logic lab=VCS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -500 0 0 {name=MN1 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l17 sig_type=std_logic lab=XB}
C {lab_pin.sym} 180 -500 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -470 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {overpowers MP1 at VDD = 1.62 V, VCS = 5.5 V} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -500 0 0 {name=MN2 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -500 0 0 {name=l22 sig_type=std_logic lab=INB}
C {lab_pin.sym} 520 -470 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {default off without VDD} 180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MPK L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l25 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 180 -300 0 0 {name=l26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -270 0 1 {name=l27 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 220 -300 0 1 {name=l28 sig_type=std_logic lab=VCS}
T {longest binned length, 1 to 2.4 uA and only while IN is high} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MNK L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l29 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 180 -200 0 0 {name=l30 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {wins over MPK at VDD = 1.62 V} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -200 0 0 {name=MN7 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -200 0 0 {name=l34 sig_type=std_logic lab=IDLE}
C {lab_pin.sym} 520 -170 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {beats MP2 with VCS on its gate} 560 -160 0 0 0.2 0.2 {}
T {output drivers} 780 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -640 0 0 {name=MP3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l37 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 780 -640 0 0 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -610 0 1 {name=l39 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -640 0 1 {name=l40 sig_type=std_logic lab=VCS}
T {light load on the core} 860 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -540 0 0 {name=MN3 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l41 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 -540 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -510 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -540 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -640 0 0 {name=MP4 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -670 0 1 {name=l45 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1080 -640 0 0 {name=l46 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 -610 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1120 -640 0 1 {name=l48 sig_type=std_logic lab=VCS}
T {slow turn-on} 1160 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -540 0 0 {name=MN4 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 -540 0 0 {name=l50 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 -510 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -540 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {fast turn-off} 1160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MP5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l53 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 780 -400 0 0 {name=l54 sig_type=std_logic lab=XB}
C {lab_pin.sym} 820 -370 0 1 {name=l55 sig_type=std_logic lab=AB}
C {lab_pin.sym} 820 -400 0 1 {name=l56 sig_type=std_logic lab=VCS}
T {as MP3, MN3} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=MN5 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l57 sig_type=std_logic lab=AB}
C {lab_pin.sym} 780 -300 0 0 {name=l58 sig_type=std_logic lab=XB}
C {lab_pin.sym} 820 -270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MP6 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l61 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1080 -400 0 0 {name=l62 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1120 -370 0 1 {name=l63 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1120 -400 0 1 {name=l64 sig_type=std_logic lab=VCS}
T {fast turn-off} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -300 0 0 {name=MN6 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l65 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1080 -300 0 0 {name=l66 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1120 -270 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {slow turn-on keeps the VCS peak near 2 mA} 1160 -260 0 0 0.2 0.2 {}
