v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1000 0 1 {name=p1 lab=VCS}
C {iopin.sym} -900 -960 0 1 {name=p2 lab=VDD}
C {iopin.sym} -900 0 0 1 {name=p3 lab=VSS}
C {ipin.sym} -900 -910 0 0 {name=p4 lab=CATH}
C {ipin.sym} -900 -650 0 0 {name=p5 lab=ANOD}
C {ipin.sym} -900 -420 0 0 {name=p6 lab=SHORT}
C {iopin.sym} 40 -560 0 1 {name=p7 lab=EA}
C {iopin.sym} 680 -560 0 0 {name=p8 lab=EB}
C {iopin.sym} 350 -320 1 0 {name=p9 lab=SINK}
N -900 -1000 600 -1000 {lab=VCS}
N -900 0 600 0 {lab=VSS}
T {gate drive from VCS} -700 -960 0 0 0.2 0.2 {}
C {level_shifter.sym} -600 -860 0 0 {name=XLC}
C {level_shifter.sym} -600 -600 0 0 {name=XLA}
N -900 -910 -750 -910 {lab=CATH}
N -900 -650 -750 -650 {lab=ANOD}
N -450 -910 -420 -910 {lab=SINK}
C {lab_pin.sym} -420 -910 0 1 {name=l1 sig_type=std_logic lab=SINK}
N -450 -890 -420 -890 {lab=VCS}
C {lab_pin.sym} -420 -890 0 1 {name=l2 sig_type=std_logic lab=VCS}
N -450 -870 -420 -870 {lab=VDD}
C {lab_pin.sym} -420 -870 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -450 -850 -300 -850 {lab=GNA}
C {lab_pin.sym} -300 -850 0 1 {name=l4 sig_type=std_logic lab=GNA}
N -450 -830 -300 -830 {lab=GPB}
C {lab_pin.sym} -300 -830 0 1 {name=l5 sig_type=std_logic lab=GPB}
N -450 -810 -420 -810 {lab=VSS}
C {lab_pin.sym} -420 -810 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -450 -650 -420 -650 {lab=SINK}
C {lab_pin.sym} -420 -650 0 1 {name=l7 sig_type=std_logic lab=SINK}
N -450 -630 -420 -630 {lab=VCS}
C {lab_pin.sym} -420 -630 0 1 {name=l8 sig_type=std_logic lab=VCS}
N -450 -610 -420 -610 {lab=VDD}
C {lab_pin.sym} -420 -610 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -450 -590 -300 -590 {lab=GNB}
C {lab_pin.sym} -300 -590 0 1 {name=l10 sig_type=std_logic lab=GNB}
N -450 -570 -300 -570 {lab=GPA}
C {lab_pin.sym} -300 -570 0 1 {name=l11 sig_type=std_logic lab=GPA}
N -450 -550 -420 -550 {lab=VSS}
C {lab_pin.sym} -420 -550 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {bridge} 320 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -700 0 0 {name=MPA L=0.5 W=100 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {50 ohm with 4.5 V on the gate} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -700 0 1 {name=MPB L=0.5 W=100 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as PA} 540 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -440 0 0 {name=MNA L=0.5 W=300 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {W/L 600, only 1.5 V of gate drive} 220 -520 0 0 0.2 0.2 {}
T {and a high source at the anodic end} 220 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -440 0 1 {name=MNB L=0.5 W=300 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {as NA} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -200 0 0 {name=MSA L=0.5 W=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {80 ohm with only VDD = 1.62 V on the gate} 220 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -200 0 1 {name=MSB L=0.5 W=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {as SA} 560 -180 0 0 0.2 0.2 {}
N 200 -1000 200 -730 {lab=VCS}
N 500 -1000 500 -730 {lab=VCS}
N 200 -700 220 -700 {lab=VCS}
C {lab_pin.sym} 220 -700 0 1 {name=l13 sig_type=std_logic lab=VCS}
N 500 -700 480 -700 {lab=VCS}
C {lab_pin.sym} 480 -700 0 0 {name=l14 sig_type=std_logic lab=VCS}
N 200 -670 200 -560 {lab=EA}
N 200 -560 200 -470 {lab=EA}
N 200 -560 120 -560 {lab=EA}
N 120 -560 40 -560 {lab=EA}
N 120 -560 120 -230 {lab=EA}
N 120 -230 200 -230 {lab=EA}
N 500 -670 500 -560 {lab=EB}
N 500 -560 500 -470 {lab=EB}
N 500 -560 580 -560 {lab=EB}
N 580 -560 680 -560 {lab=EB}
N 580 -560 580 -230 {lab=EB}
N 580 -230 500 -230 {lab=EB}
N 200 -410 200 -380 {lab=SINK}
N 200 -380 350 -380 {lab=SINK}
N 350 -380 500 -380 {lab=SINK}
N 500 -380 500 -410 {lab=SINK}
N 350 -380 350 -320 {lab=SINK}
N 200 -440 220 -440 {lab=VSS}
C {lab_pin.sym} 220 -440 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 500 -440 480 -440 {lab=VSS}
C {lab_pin.sym} 480 -440 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 200 -200 220 -200 {lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 500 -200 480 -200 {lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 200 -170 200 0 {lab=VSS}
N 500 -170 500 0 {lab=VSS}
N 140 -700 160 -700 {lab=GPA}
C {lab_pin.sym} 140 -700 0 0 {name=l19 sig_type=std_logic lab=GPA}
N 560 -700 540 -700 {lab=GPB}
C {lab_pin.sym} 560 -700 0 1 {name=l20 sig_type=std_logic lab=GPB}
N 100 -440 160 -440 {lab=GNA}
C {lab_pin.sym} 100 -440 0 0 {name=l21 sig_type=std_logic lab=GNA}
N 600 -440 540 -440 {lab=GNB}
C {lab_pin.sym} 600 -440 0 1 {name=l22 sig_type=std_logic lab=GNB}
N 160 -200 160 -120 {lab=GS}
N 160 -120 540 -120 {lab=GS}
N 540 -120 540 -200 {lab=GS}
T {short gate, core rail} -800 -380 0 0 0.2 0.2 {}
N -820 -320 -200 -320 {lab=VDD}
C {lab_pin.sym} -820 -320 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {short held off in either phase} -800 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -720 -280 0 0 {name=MPO1 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -720 -200 0 0 {name=MPO2 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 -100 0 0 {name=MNO1 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 -100 0 0 {name=MNO2 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -700 -320 -700 -310 {lab=VDD}
N -700 -250 -700 -230 {lab=NOR1}
N -700 -170 -700 -150 {lab=PHOFF}
N -700 -150 -700 -130 {lab=PHOFF}
N -700 -150 -620 -150 {lab=PHOFF}
N -620 -150 -620 -130 {lab=PHOFF}
N -700 -70 -700 0 {lab=VSS}
N -620 -70 -620 0 {lab=VSS}
C {lab_wire.sym} -700 -150 0 0 {name=l24 sig_type=std_logic lab=PHOFF}
C {lab_wire.sym} -700 -240 0 0 {name=l25 sig_type=std_logic lab=NOR1}
N -780 -280 -740 -280 {lab=CATH}
C {lab_pin.sym} -780 -280 0 0 {name=l26 sig_type=std_logic lab=CATH}
N -780 -200 -740 -200 {lab=ANOD}
C {lab_pin.sym} -780 -200 0 0 {name=l27 sig_type=std_logic lab=ANOD}
N -760 -100 -740 -100 {lab=CATH}
C {lab_pin.sym} -760 -100 0 0 {name=l28 sig_type=std_logic lab=CATH}
N -660 -100 -670 -100 {lab=ANOD}
C {lab_pin.sym} -670 -100 0 0 {name=l29 sig_type=std_logic lab=ANOD}
N -700 -280 -680 -280 {lab=VDD}
C {lab_pin.sym} -680 -280 0 1 {name=l30 sig_type=std_logic lab=VDD}
N -700 -200 -680 -200 {lab=VDD}
C {lab_pin.sym} -680 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
N -700 -100 -690 -100 {lab=VSS}
C {lab_pin.sym} -690 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
N -620 -100 -600 -100 {lab=VSS}
C {lab_pin.sym} -600 -100 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -480 -260 0 0 {name=MPS1 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -380 -260 0 0 {name=MPS3 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 -160 0 0 {name=MNS1 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -480 -80 0 0 {name=MNS3 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND, stacked pair twice as wide} -520 -40 0 0 0.2 0.2 {}
N -460 -320 -460 -290 {lab=VDD}
N -360 -320 -360 -290 {lab=VDD}
N -460 -230 -460 -210 {lab=SHORTB}
N -460 -210 -460 -190 {lab=SHORTB}
N -460 -210 -360 -210 {lab=SHORTB}
N -360 -230 -360 -210 {lab=SHORTB}
N -460 -130 -460 -110 {lab=NAND1}
N -460 -50 -460 0 {lab=VSS}
C {lab_wire.sym} -460 -120 0 0 {name=l34 sig_type=std_logic lab=NAND1}
N -540 -420 -540 -260 {lab=SHORT}
N -540 -260 -500 -260 {lab=SHORT}
N -540 -260 -540 -160 {lab=SHORT}
N -540 -160 -500 -160 {lab=SHORT}
N -900 -420 -540 -420 {lab=SHORT}
N -620 -150 -580 -150 {lab=PHOFF}
N -580 -150 -580 -80 {lab=PHOFF}
N -580 -80 -500 -80 {lab=PHOFF}
N -580 -150 -580 -240 {lab=PHOFF}
N -580 -240 -420 -240 {lab=PHOFF}
N -420 -240 -420 -260 {lab=PHOFF}
N -420 -260 -400 -260 {lab=PHOFF}
N -460 -260 -440 -260 {lab=VDD}
C {lab_pin.sym} -440 -260 0 1 {name=l35 sig_type=std_logic lab=VDD}
N -360 -260 -340 -260 {lab=VDD}
C {lab_pin.sym} -340 -260 0 1 {name=l36 sig_type=std_logic lab=VDD}
N -460 -160 -440 -160 {lab=VSS}
C {lab_pin.sym} -440 -160 0 1 {name=l37 sig_type=std_logic lab=VSS}
N -460 -80 -440 -80 {lab=VSS}
C {lab_pin.sym} -440 -80 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -240 -240 0 0 {name=MPS2 L=0.5 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak on purpose} -200 -300 0 0 0.2 0.2 {}
T {slow edges keep the kick off EA and EB} -200 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -160 0 0 {name=MNS2 L=0.5 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N -220 -320 -220 -270 {lab=VDD}
N -220 -130 -220 0 {lab=VSS}
N -360 -210 -280 -210 {lab=SHORTB}
N -280 -210 -280 -240 {lab=SHORTB}
N -280 -240 -260 -240 {lab=SHORTB}
N -280 -210 -280 -160 {lab=SHORTB}
N -280 -160 -260 -160 {lab=SHORTB}
N -220 -210 -220 -200 {lab=GS}
N -220 -200 -220 -190 {lab=GS}
C {lab_wire.sym} -220 -200 0 0 {name=l39 sig_type=std_logic lab=GS}
N -220 -200 -60 -200 {lab=GS}
N -60 -200 -60 -120 {lab=GS}
N -60 -120 160 -120 {lab=GS}
N -220 -240 -200 -240 {lab=VDD}
C {lab_pin.sym} -200 -240 0 1 {name=l40 sig_type=std_logic lab=VDD}
N -220 -160 -200 -160 {lab=VSS}
C {lab_pin.sym} -200 -160 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {a bridge NMOS gate that is up holds the short off} -140 -60 0 0 0.2 0.2 {}
T {whatever the core rail does} -140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -80 -80 0 1 {name=MIA L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -80 0 1 {name=MIB L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N -100 -110 -100 -120 {lab=GS}
N -100 -120 -60 -120 {lab=GS}
N 20 -110 20 -120 {lab=GS}
N -100 -50 -100 0 {lab=VSS}
N 20 -50 20 0 {lab=VSS}
N -60 -80 -40 -80 {lab=GNA}
C {lab_pin.sym} -40 -80 0 1 {name=l42 sig_type=std_logic lab=GNA}
N 60 -80 80 -80 {lab=GNB}
C {lab_pin.sym} 80 -80 0 1 {name=l43 sig_type=std_logic lab=GNB}
N -100 -80 -120 -80 {lab=VSS}
C {lab_pin.sym} -120 -80 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 20 -80 0 -80 {lab=VSS}
C {lab_pin.sym} 0 -80 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {wire estimates: 20f local, 50f to the pads and the array} 760 -780 0 0 0.2 0.2 {}
C {capa.sym} 780 -700 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 780 -730 0 0 {name=l46 sig_type=std_logic lab=GPA}
C {capa.sym} 880 -700 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 880 -730 0 0 {name=l47 sig_type=std_logic lab=GPB}
C {capa.sym} 980 -700 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 980 -730 0 0 {name=l48 sig_type=std_logic lab=GNA}
C {capa.sym} 1080 -700 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 1080 -730 0 0 {name=l49 sig_type=std_logic lab=GNB}
C {capa.sym} 780 -560 0 0 {name=C5 m=1 value=30f}
C {lab_pin.sym} 780 -590 0 0 {name=l50 sig_type=std_logic lab=GS}
C {capa.sym} 880 -560 0 0 {name=C6 m=1 value=50f}
C {lab_pin.sym} 880 -590 0 0 {name=l51 sig_type=std_logic lab=EA}
C {capa.sym} 980 -560 0 0 {name=C7 m=1 value=50f}
C {lab_pin.sym} 980 -590 0 0 {name=l52 sig_type=std_logic lab=EB}
C {capa.sym} 1080 -560 0 0 {name=C8 m=1 value=50f}
C {lab_pin.sym} 1080 -590 0 0 {name=l53 sig_type=std_logic lab=SINK}
N 780 -670 1080 -670 {lab=VSS}
N 780 -530 1080 -530 {lab=VSS}
C {lab_pin.sym} 1080 -670 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -460 -210 0 0 {name=l56 sig_type=std_logic lab=SHORTB}
