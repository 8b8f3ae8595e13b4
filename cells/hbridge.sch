v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VCS}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -860 0 0 {name=p3 lab=VSS}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=CATH}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=ANOD}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=SHORT}
C {iopin.sym} -600 -780 0 0 {name=p7 lab=EA}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=EB}
C {iopin.sym} -600 -740 0 0 {name=p9 lab=SINK}
T {gate drive from VCS} -250 -780 0 0 0.2 0.2 {}
C {level_shifter.sym} -100 -700 0 0 {name=XLC}
C {lab_pin.sym} -250 -740 0 0 {name=l1 sig_type=std_logic lab=CATH}
C {lab_pin.sym} 50 -740 0 1 {name=l2 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 50 -720 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -680 0 1 {name=l5 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 50 -660 0 1 {name=l6 sig_type=std_logic lab=GPB}
C {level_shifter.sym} -100 -520 0 0 {name=XLA}
C {lab_pin.sym} -250 -560 0 0 {name=l7 sig_type=std_logic lab=ANOD}
C {lab_pin.sym} 50 -560 0 1 {name=l8 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 50 -540 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -520 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -500 0 1 {name=l11 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 50 -480 0 1 {name=l12 sig_type=std_logic lab=GPA}
T {short gate buffer, core rail} -270 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -300 0 0 {name=MPS1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -270 -300 0 0 {name=l14 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} -230 -270 0 1 {name=l15 sig_type=std_logic lab=SHORTB}
C {lab_pin.sym} -230 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {minimum} -190 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -200 0 0 {name=MNS1 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -230 0 1 {name=l17 sig_type=std_logic lab=SHORTB}
C {lab_pin.sym} -270 -200 0 0 {name=l18 sig_type=std_logic lab=SHORT}
C {lab_pin.sym} -230 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 50 -300 0 0 {name=MPS2 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 30 -300 0 0 {name=l22 sig_type=std_logic lab=SHORTB}
C {lab_pin.sym} 70 -270 0 1 {name=l23 sig_type=std_logic lab=GS}
C {lab_pin.sym} 70 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {weak on purpose, slow edges keep the kick off EA and EB} 110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 -200 0 0 {name=MNS2 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 70 -230 0 1 {name=l25 sig_type=std_logic lab=GS}
C {lab_pin.sym} 30 -200 0 0 {name=l26 sig_type=std_logic lab=SHORTB}
C {lab_pin.sym} 70 -170 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {bridge} 380 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -700 0 0 {name=MPA L=0.5 W=100 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l29 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 380 -700 0 0 {name=l30 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 420 -670 0 1 {name=l31 sig_type=std_logic lab=EA}
C {lab_pin.sym} 420 -700 0 1 {name=l32 sig_type=std_logic lab=VCS}
T {50 ohm with 4.5 V on the gate} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -700 0 0 {name=MPB L=0.5 W=100 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {as PA} 840 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -730 0 1 {name=l33 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 780 -700 0 0 {name=l34 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 820 -670 0 1 {name=l35 sig_type=std_logic lab=EB}
C {lab_pin.sym} 820 -700 0 1 {name=l36 sig_type=std_logic lab=VCS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -520 0 0 {name=MNA L=0.5 W=300 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -550 0 1 {name=l37 sig_type=std_logic lab=EA}
C {lab_pin.sym} 380 -520 0 0 {name=l38 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 420 -490 0 1 {name=l39 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 420 -520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {W/L 600, only 1.5 V of gate drive and a high source at the anodic end} 460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -520 0 0 {name=MNB L=0.5 W=300 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {as NA} 840 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -550 0 1 {name=l41 sig_type=std_logic lab=EB}
C {lab_pin.sym} 780 -520 0 0 {name=l42 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 820 -490 0 1 {name=l43 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 820 -520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {electrode short} 380 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=MSA L=0.5 W=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l45 sig_type=std_logic lab=EA}
C {lab_pin.sym} 380 -300 0 0 {name=l46 sig_type=std_logic lab=GS}
C {lab_pin.sym} 420 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {80 ohm with only VDD = 1.62 V on the gate} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=MSB L=0.5 W=80 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {as SA} 840 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -330 0 1 {name=l49 sig_type=std_logic lab=EB}
C {lab_pin.sym} 780 -300 0 0 {name=l50 sig_type=std_logic lab=GS}
C {lab_pin.sym} 820 -270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wire estimates} 1080 -780 0 0 0.2 0.2 {}
C {capa.sym} 1100 -700 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1100 -730 0 1 {name=l53 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 1100 -670 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 1220 -700 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 1220 -730 0 1 {name=l55 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1220 -670 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 1340 -700 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 1340 -730 0 1 {name=l57 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 1340 -670 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 -700 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 1460 -730 0 1 {name=l59 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1460 -670 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 -540 0 0 {name=C5 m=1 value=30f}
C {lab_pin.sym} 1100 -570 0 1 {name=l61 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1100 -510 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 1220 -540 0 0 {name=C6 m=1 value=50f}
C {lab_pin.sym} 1220 -570 0 1 {name=l63 sig_type=std_logic lab=EA}
C {lab_pin.sym} 1220 -510 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 1340 -540 0 0 {name=C7 m=1 value=50f}
C {lab_pin.sym} 1340 -570 0 1 {name=l65 sig_type=std_logic lab=EB}
C {lab_pin.sym} 1340 -510 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 -540 0 0 {name=C8 m=1 value=50f}
C {lab_pin.sym} 1460 -570 0 1 {name=l67 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1460 -510 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {wire estimates: 20f local, 50f to the pads and the array} 1080 -360 0 0 0.2 0.2 {}
