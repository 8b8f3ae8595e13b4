v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -760 0 1 {name=p1 lab=VCS}
C {iopin.sym} -440 -720 0 1 {name=p2 lab=VDD}
C {iopin.sym} -440 -80 0 1 {name=p3 lab=VSS}
C {iopin.sym} 440 -840 0 1 {name=p7 lab=SINK}
C {ipin.sym} -440 -450 0 0 {name=p4 lab=IN}
C {opin.sym} 1140 -600 0 0 {name=p5 lab=OUT}
C {opin.sym} 1140 -300 0 0 {name=p6 lab=OUTB}
N -440 -760 1060 -760 {lab=VCS}
N -440 -80 1060 -80 {lab=VSS}
N -440 -720 -280 -720 {lab=VDD}
T {input inverter, core rail} -400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -660 0 0 {name=MPI L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -240 0 0 {name=MNI L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, one gate to drive} -400 -200 0 0 0.2 0.2 {}
N -280 -720 -280 -690 {lab=VDD}
N -280 -660 -260 -660 {lab=VDD}
C {lab_pin.sym} -260 -660 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -280 -240 -260 -240 {lab=VSS}
C {lab_pin.sym} -260 -240 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -280 -210 -280 -80 {lab=VSS}
N -280 -630 -280 -400 {lab=INB}
N -280 -400 -280 -270 {lab=INB}
N -440 -450 -320 -450 {lab=IN}
N -320 -660 -320 -450 {lab=IN}
N -320 -450 -320 -240 {lab=IN}
T {cross-coupled core} -20 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -660 0 0 {name=MP1 L=2 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -660 0 0 {name=MP2 L=2 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {long and weak, so the core rail wins} 20 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=MN1 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -240 0 0 {name=MN2 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {overpower MP1 and MP2 at VDD = 1.62 V, VCS = 5.5 V;} -20 -140 0 0 0.2 0.2 {}
T {no wider, their gate charge kicks X and XB below VSS} -20 -120 0 0 0.2 0.2 {}
N 20 -760 20 -690 {lab=VCS}
N 260 -760 260 -690 {lab=VCS}
N 20 -660 40 -660 {lab=VCS}
C {lab_pin.sym} 40 -660 0 1 {name=l3 sig_type=std_logic lab=VCS}
N 260 -660 280 -660 {lab=VCS}
C {lab_pin.sym} 280 -660 0 1 {name=l4 sig_type=std_logic lab=VCS}
N 20 -240 40 -240 {lab=VSS}
C {lab_pin.sym} 40 -240 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 260 -240 280 -240 {lab=VSS}
C {lab_pin.sym} 280 -240 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 20 -210 20 -80 {lab=VSS}
N 260 -210 260 -80 {lab=VSS}
N 20 -630 20 -560 {lab=XB}
N 20 -560 20 -440 {lab=XB}
N 20 -440 20 -270 {lab=XB}
N 260 -630 260 -520 {lab=X}
N 260 -520 260 -470 {lab=X}
N 260 -470 260 -270 {lab=X}
N 20 -560 200 -560 {lab=XB}
N 200 -560 200 -660 {lab=XB}
N 200 -660 220 -660 {lab=XB}
N 260 -520 -40 -520 {lab=X}
N -40 -520 -40 -660 {lab=X}
N -40 -660 -20 -660 {lab=X}
N -320 -240 -320 -160 {lab=IN}
N -320 -160 -40 -160 {lab=IN}
N -40 -160 -40 -240 {lab=IN}
N -40 -240 -20 -240 {lab=IN}
N -280 -400 160 -400 {lab=INB}
N 160 -400 160 -240 {lab=INB}
N 160 -240 220 -240 {lab=INB}
T {default off without VDD} 460 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -660 0 0 {name=MPK L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {fed from SINK, so all it draws is electrode current} 460 -880 0 0 0.2 0.2 {}
T {small gate, IDLE never passes its well} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -240 0 0 {name=MNK L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {holds IDLE low while IN is high} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -360 0 1 {name=MN7 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {beats MP2 with 2 V on its gate} 280 -310 0 0 0.2 0.2 {}
N 440 -840 540 -840 {lab=SINK}
N 540 -840 540 -690 {lab=SINK}
N 540 -660 560 -660 {lab=VCS}
C {lab_pin.sym} 560 -660 0 1 {name=l7 sig_type=std_logic lab=VCS}
N 480 -660 500 -660 {lab=IN}
C {lab_pin.sym} 480 -660 0 0 {name=l8 sig_type=std_logic lab=IN}
N 480 -240 500 -240 {lab=IN}
C {lab_pin.sym} 480 -240 0 0 {name=l9 sig_type=std_logic lab=IN}
N 540 -240 560 -240 {lab=VSS}
C {lab_pin.sym} 560 -240 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 540 -210 540 -80 {lab=VSS}
N 540 -630 540 -360 {lab=IDLE}
N 540 -360 540 -270 {lab=IDLE}
N 540 -360 420 -360 {lab=IDLE}
N 380 -390 380 -470 {lab=X}
N 380 -470 260 -470 {lab=X}
N 380 -330 380 -80 {lab=VSS}
N 380 -360 360 -360 {lab=VSS}
C {lab_pin.sym} 360 -360 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {output drivers} 680 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -660 0 0 {name=MP3 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -540 0 0 {name=MN3 L=0.5 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {light load on the core} 680 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -660 0 0 {name=MP4 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {slow turn-on} 940 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -540 0 0 {name=MN4 L=0.5 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {fast turn-off} 940 -520 0 0 0.2 0.2 {}
N 620 -470 380 -470 {lab=X}
N 620 -470 620 -600 {lab=X}
N 620 -600 680 -600 {lab=X}
N 680 -660 680 -600 {lab=X}
N 680 -600 680 -540 {lab=X}
N 720 -760 720 -690 {lab=VCS}
N 900 -760 900 -690 {lab=VCS}
N 720 -630 720 -600 {lab=A}
N 720 -600 720 -570 {lab=A}
N 720 -600 860 -600 {lab=A}
N 860 -660 860 -600 {lab=A}
N 860 -600 860 -540 {lab=A}
N 900 -630 900 -600 {lab=OUT}
N 900 -600 900 -570 {lab=OUT}
N 900 -600 1140 -600 {lab=OUT}
N 720 -510 720 -480 {lab=VSS}
N 900 -510 900 -480 {lab=VSS}
N 720 -480 900 -480 {lab=VSS}
C {lab_pin.sym} 720 -480 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 720 -660 740 -660 {lab=VCS}
C {lab_pin.sym} 740 -660 0 1 {name=l13 sig_type=std_logic lab=VCS}
N 900 -660 920 -660 {lab=VCS}
C {lab_pin.sym} 920 -660 0 1 {name=l14 sig_type=std_logic lab=VCS}
N 720 -540 740 -540 {lab=VSS}
C {lab_pin.sym} 740 -540 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 900 -540 920 -540 {lab=VSS}
C {lab_pin.sym} 920 -540 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -360 0 0 {name=MP5 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -240 0 0 {name=MN5 L=0.5 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {as MP3, MN3} 600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -360 0 0 {name=MP6 L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {fast turn-off} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -240 0 0 {name=MN6 L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {slow turn-on keeps the VCS peak near 2 mA} 940 -220 0 0 0.2 0.2 {}
N 720 -420 900 -420 {lab=VCS}
C {lab_pin.sym} 720 -420 0 0 {name=l17 sig_type=std_logic lab=VCS}
N 720 -420 720 -390 {lab=VCS}
N 900 -420 900 -390 {lab=VCS}
N 720 -210 720 -80 {lab=VSS}
N 900 -210 900 -80 {lab=VSS}
N 720 -330 720 -300 {lab=AB}
N 720 -300 720 -270 {lab=AB}
N 720 -300 860 -300 {lab=AB}
N 860 -360 860 -300 {lab=AB}
N 860 -300 860 -240 {lab=AB}
N 20 -440 640 -440 {lab=XB}
N 640 -440 640 -300 {lab=XB}
N 640 -300 680 -300 {lab=XB}
N 680 -360 680 -300 {lab=XB}
N 680 -300 680 -240 {lab=XB}
N 900 -330 900 -300 {lab=OUTB}
N 900 -300 900 -270 {lab=OUTB}
N 900 -300 1140 -300 {lab=OUTB}
N 720 -360 740 -360 {lab=VCS}
C {lab_pin.sym} 740 -360 0 1 {name=l19 sig_type=std_logic lab=VCS}
N 900 -360 920 -360 {lab=VCS}
C {lab_pin.sym} 920 -360 0 1 {name=l20 sig_type=std_logic lab=VCS}
N 720 -240 740 -240 {lab=VSS}
C {lab_pin.sym} 740 -240 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 900 -240 920 -240 {lab=VSS}
C {lab_pin.sym} 920 -240 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -280 -400 0 0 {name=l23 sig_type=std_logic lab=INB}
C {lab_wire.sym} 20 -560 0 0 {name=l24 sig_type=std_logic lab=XB}
C {lab_wire.sym} 260 -520 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_wire.sym} 540 -360 0 0 {name=l26 sig_type=std_logic lab=IDLE}
C {lab_wire.sym} 720 -600 0 0 {name=l27 sig_type=std_logic lab=A}
C {lab_wire.sym} 720 -300 0 0 {name=l28 sig_type=std_logic lab=AB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -360 0 0 {name=MN8 L=1 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {keeps X low without VDD} 60 -300 0 0 0.2 0.2 {}
N 120 -390 120 -520 {lab=X}
N 80 -360 20 -360 {lab=XB}
N 120 -330 120 -80 {lab=VSS}
N 120 -360 140 -360 {lab=VSS}
C {lab_pin.sym} 140 -360 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -600 0 0 {name=MCXB L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -600 0 0 {name=MCX L=2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {gate caps, full while their node is low:} 60 -700 0 0 0.2 0.2 {}
T {keep X and XB within 0.3 V of VSS when IN steps;} 60 -685 0 0 0.2 0.2 {}
T {W 2 L 2: about 12 fF of thick gate each (hbridge: 165 to 239 mV)} 60 -670 0 0 0.2 0.2 {}
N 80 -600 80 -560 {lab=XB}
N 120 -760 120 -630 {lab=VCS}
N 120 -570 140 -570 {lab=VCS}
C {lab_pin.sym} 140 -570 0 1 {name=l30 sig_type=std_logic lab=VCS}
N 120 -600 140 -600 {lab=VCS}
C {lab_pin.sym} 140 -600 0 1 {name=l31 sig_type=std_logic lab=VCS}
N 320 -600 260 -600 {lab=X}
N 360 -760 360 -630 {lab=VCS}
N 360 -570 380 -570 {lab=VCS}
C {lab_pin.sym} 380 -570 0 1 {name=l32 sig_type=std_logic lab=VCS}
N 360 -600 380 -600 {lab=VCS}
C {lab_pin.sym} 380 -600 0 1 {name=l33 sig_type=std_logic lab=VCS}
