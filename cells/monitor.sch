v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -560 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1500 560 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} 1540 300 0 0 {name=p_EN lab=EN}
C {ipin.sym} 590 -500 0 0 {name=p_VCSS lab=VCSS}
C {ipin.sym} -300 -240 0 0 {name=p_VREF lab=VREF}
C {ipin.sym} -1500 160 0 0 {name=p_IBIAS lab=IBIAS}
C {ipin.sym} 1140 -20 0 1 {name=p_RST lab=RST}
C {ipin.sym} 1240 300 0 0 {name=p_SAMPLE lab=SAMPLE}
C {opin.sym} 1960 0 0 0 {name=p_VOUT lab=VOUT}
C {opin.sym} 1960 160 0 0 {name=p_VHOLD lab=VHOLD}
T {bias} -1440 -520 0 0 0.3 0.3 {}
T {1 uA units: W 1 L 2 NMOS, W 1 L 1 PMOS} -1440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 360 0 0 {name=MBIAS L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=10 model=nfet_01v8 spiceprefix=X}
T {IBIAS diode, ten units} -1340 420 0 0 0.2 0.2 {}
C {capa.sym} -1420 360 0 0 {name=CWBIAS m=1 value=50f device="wire estimate"}
T {wire estimate} -1480 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 360 0 0 {name=MOFFBIAS L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {off-state clamps, 0.5 um for leakage} -1240 480 0 0 0.2 0.2 {}
C {lab_pin.sym} -1180 360 0 0 {name=l1 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} -1000 360 0 0 {name=MTAILREF L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {one unit} -960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -420 0 0 {name=MTAILD L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {one unit of the tail} -960 -370 0 0 0.2 0.2 {}
C {lab_wire.sym} -980 -60 3 0 {name=l2 lab=PTAIL}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -420 0 0 {name=MOFFTAIL L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -420 0 0 {name=l3 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} -780 -420 0 0 {name=MNCASREF L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {one unit} -740 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 120 0 0 {name=MNCASD L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode density, same L} -740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 360 0 0 {name=MNCASLOW L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the fold nodes near 0.3 V} -740 420 0 0 0.2 0.2 {}
C {lab_wire.sym} -760 250 3 0 {name=l4 lab=NCASLOW}
C {sky130_fd_pr/nfet_01v8.sym} -620 360 0 0 {name=MOFFNCAS L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -680 60 0 0 {name=l5 lab=NCAS}
C {lab_pin.sym} -640 360 0 0 {name=l6 lab=ENB}
T {folded-cascode amplifier} -420 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MTAIL L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=26 model=pfet_01v8 spiceprefix=X}
T {26 units, for the time constant at ff, 70 C, high C} 40 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -420 0 0 {name=l7 lab=PTAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -240 0 0 {name=MINP L=0.35 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT leaves the tail 0.3 V at VREF} -420 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -240 0 1 {name=MINM L=0.35 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {13 uA each, weak inversion for gm} 150 -170 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 -320 0 0 {name=l8 lab=TAIL}
C {capa.sym} -220 -160 0 0 {name=CWREF m=1 value=20f device="wire estimate"}
T {wire estimate} -300 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -130 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 140 -240 0 1 {name=l10 lab=INM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -420 0 1 {name=MLOAD1 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {LVT, leaves VOUT saturated up to 1.4 V} -600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -420 0 0 {name=MLOAD2 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -360 80 0 1 {name=MCASN1 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascodes, 3 uA branch} -560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 80 0 0 {name=MCASN2 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 80 0 1 {name=l11 lab=NCAS}
C {lab_pin.sym} 340 80 0 0 {name=l12 lab=NCAS}
C {lab_wire.sym} -380 -150 3 0 {name=l13 lab=PMIR}
C {sky130_fd_pr/nfet_01v8.sym} -360 360 0 1 {name=MSINK1 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
T {16 units each, 3 uA left for the cascodes} -540 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 360 0 0 {name=MSINK2 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 360 0 1 {name=l14 lab=IBIAS}
C {lab_pin.sym} 340 360 0 0 {name=l15 lab=IBIAS}
C {lab_wire.sym} -240 220 0 0 {name=l16 lab=FOLD1}
C {lab_wire.sym} 240 220 0 0 {name=l17 lab=FOLD2}
C {sky130_fd_pr/pfet_01v8.sym} -560 -420 0 0 {name=MOFFMIR L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -420 0 0 {name=l18 lab=EN}
C {lab_wire.sym} 470 0 0 0 {name=l19 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 520 -420 0 0 {name=MOFFOUT L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -420 0 0 {name=l20 lab=EN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=CM model=cap_mim_m3_1 W=25.64 L=25.64 MF=1 spiceprefix=X}
T {1.3 pF, VOUT matched to VHOLD} 480 330 0 0 0.2 0.2 {}
C {capa.sym} 700 240 0 0 {name=CWOUT m=1 value=20f device="wire estimate"}
T {wire estimate} 720 200 0 0 0.2 0.2 {}
T {capacitive feedback} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -420 2 0 {name=CINA model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {4 pF, C_IN half} 830 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -260 2 0 {name=CINB model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {4 pF, C_IN half} 830 -265 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 -310 3 0 {name=l21 lab=CMID}
T {no DC path: MiM plates only, so no junction can clamp it} 820 -340 0 0 0.2 0.2 {}
C {lab_wire.sym} 880 -120 0 0 {name=l22 lab=INM}
C {capa.sym} 640 -420 0 0 {name=CWSENSE m=1 value=50f device="wire estimate"}
T {wire estimate} 600 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -390 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -60 0 0 {name=CF model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {1 pF, gain 2} 700 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -60 2 0 {name=MRESET L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 um keeps its pole above the reset-loop UGF} 1000 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -240 0 0 {name=MOFFINM L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {long, its leak lands on C_F} 1180 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -270 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1120 -240 0 0 {name=l25 lab=EN}
T {sample and hold} 1720 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 80 0 0 {name=MSAMPN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, for pedestal} 1390 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 80 0 1 {name=MSAMPP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 80 0 0 {name=l37 lab=SAMPLE}
C {lab_pin.sym} 1680 80 0 1 {name=l38 lab=SAMPLEB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 280 0 0 {name=CH model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
T {2 pF hold} 1700 360 0 0 0.2 0.2 {}
C {capa.sym} 1880 280 0 0 {name=CWHOLD m=1 value=20f device="wire estimate"}
T {wire estimate} 1860 380 0 0 0.2 0.2 {}
T {controls} 1180 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 240 0 0 {name=MSINVP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 400 0 0 {name=MSINVN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 210 0 0 {name=l39 lab=VDD}
C {lab_wire.sym} 1360 320 3 0 {name=l40 lab=SAMPLEB}
C {sky130_fd_pr/pfet_01v8.sym} 1640 240 0 0 {name=MENINVP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MENINVN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 210 0 0 {name=l41 lab=VDD}
C {lab_wire.sym} 1660 320 3 0 {name=l42 lab=ENB}
T {logic, P twice N} 1180 180 0 0 0.2 0.2 {}
C {lab_pin.sym} -1280 360 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -1140 360 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -980 360 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -980 -420 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} -1140 -420 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -760 -420 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -760 120 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -760 360 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -600 360 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 -420 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -100 -240 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 100 -240 0 0 {name=l54 lab=TAIL}
C {lab_pin.sym} -380 -420 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 -420 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -380 80 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 380 80 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -380 360 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 380 360 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} -540 -420 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 540 -420 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1060 -60 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1160 -240 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1480 80 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1640 80 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1360 240 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1360 400 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1660 240 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1660 400 0 1 {name=l77 lab=VSS}
N -1500 -560 1900 -560 {lab=VDD}
N -1500 560 1900 560 {lab=VSS}
N -1500 160 -1040 160 {lab=IBIAS}
N -1280 160 -1280 330 {lab=IBIAS}
N -1280 290 -1340 290 {lab=IBIAS}
N -1340 290 -1340 360 {lab=IBIAS}
N -1340 360 -1320 360 {lab=IBIAS}
N -1280 390 -1280 560 {lab=VSS}
N -1420 330 -1420 160 {lab=IBIAS}
N -1420 390 -1420 560 {lab=VSS}
N -1140 330 -1140 160 {lab=IBIAS}
N -1140 390 -1140 560 {lab=VSS}
N -1020 360 -1040 360 {lab=IBIAS}
N -1040 360 -1040 160 {lab=IBIAS}
N -980 390 -980 560 {lab=VSS}
N -980 -450 -980 -560 {lab=VDD}
N -980 -390 -980 330 {lab=PTAIL}
N -1020 -420 -1040 -420 {lab=PTAIL}
N -1040 -420 -1040 -340 {lab=PTAIL}
N -1040 -340 -980 -340 {lab=PTAIL}
N -1140 -450 -1140 -560 {lab=VDD}
N -1140 -390 -1140 -340 {lab=PTAIL}
N -1140 -340 -1040 -340 {lab=PTAIL}
N -760 -450 -760 -560 {lab=VDD}
N -800 -420 -830 -420 {lab=PTAIL}
N -830 -420 -830 -340 {lab=PTAIL}
N -830 -340 -980 -340 {lab=PTAIL}
N -760 -390 -760 90 {lab=NCAS}
N -800 120 -830 120 {lab=NCAS}
N -830 60 -760 60 {lab=NCAS}
N -760 330 -760 150 {lab=NCASLOW}
N -800 360 -830 360 {lab=NCAS}
N -830 360 -830 60 {lab=NCAS}
N -760 390 -760 560 {lab=VSS}
N -600 330 -600 60 {lab=NCAS}
N -600 60 -760 60 {lab=NCAS}
N -600 390 -600 560 {lab=VSS}
N 20 -450 20 -560 {lab=VDD}
N 20 -390 20 -320 {lab=TAIL}
N -100 -320 100 -320 {lab=TAIL}
N -100 -270 -100 -320 {lab=TAIL}
N 100 -270 100 -320 {lab=TAIL}
N -300 -240 -140 -240 {lab=VREF}
N -220 -190 -220 -240 {lab=VREF}
N -380 -450 -380 -560 {lab=VDD}
N 380 -450 380 -560 {lab=VDD}
N -340 -420 -320 -420 {lab=PMIR}
N -320 -420 -320 -350 {lab=PMIR}
N -380 -350 320 -350 {lab=PMIR}
N 320 -350 320 -420 {lab=PMIR}
N 320 -420 340 -420 {lab=PMIR}
N -380 -390 -380 50 {lab=PMIR}
N 380 -390 380 50 {lab=VOUT}
N -380 390 -380 560 {lab=VSS}
N 380 390 380 560 {lab=VSS}
N -380 110 -380 330 {lab=FOLD1}
N -100 -210 -100 220 {lab=FOLD1}
N -100 220 -380 220 {lab=FOLD1}
N 380 110 380 330 {lab=FOLD2}
N 100 -210 100 220 {lab=FOLD2}
N 100 220 380 220 {lab=FOLD2}
N -540 -450 -540 -560 {lab=VDD}
N -540 -390 -540 -350 {lab=PMIR}
N -540 -350 -380 -350 {lab=PMIR}
N 380 0 1960 0 {lab=VOUT}
N 540 -450 540 -560 {lab=VDD}
N 540 -390 540 0 {lab=VOUT}
N 600 210 600 0 {lab=VOUT}
N 600 270 600 560 {lab=VSS}
N 700 210 700 0 {lab=VOUT}
N 700 270 700 560 {lab=VSS}
N 590 -500 800 -500 {lab=VCSS}
N 800 -500 800 -450 {lab=VCSS}
N 800 -390 800 -290 {lab=CMID}
N 800 -230 800 -120 {lab=INM}
N 800 -120 1160 -120 {lab=INM}
N 640 -450 640 -500 {lab=VCSS}
N 900 -90 900 -120 {lab=INM}
N 900 -30 900 0 {lab=VOUT}
N 1060 -30 1060 0 {lab=VOUT}
N 1060 -90 1060 -120 {lab=INM}
N 1100 -60 1100 -20 {lab=RST}
N 1100 -20 1140 -20 {lab=RST}
N 1160 -210 1160 -120 {lab=INM}
N 1480 50 1480 0 {lab=VOUT}
N 1640 50 1640 0 {lab=VOUT}
N 1480 110 1480 160 {lab=VHOLD}
N 1480 160 1960 160 {lab=VHOLD}
N 1640 110 1640 160 {lab=VHOLD}
N 1780 250 1780 160 {lab=VHOLD}
N 1780 310 1780 560 {lab=VSS}
N 1880 250 1880 160 {lab=VHOLD}
N 1880 310 1880 560 {lab=VSS}
N 1360 430 1360 560 {lab=VSS}
N 1320 240 1300 240 {lab=SAMPLE}
N 1300 240 1300 400 {lab=SAMPLE}
N 1300 400 1320 400 {lab=SAMPLE}
N 1240 300 1300 300 {lab=SAMPLE}
N 1360 270 1360 370 {lab=SAMPLEB}
N 1660 430 1660 560 {lab=VSS}
N 1620 240 1600 240 {lab=EN}
N 1600 240 1600 400 {lab=EN}
N 1600 400 1620 400 {lab=EN}
N 1540 300 1600 300 {lab=EN}
N 1660 270 1660 370 {lab=ENB}
