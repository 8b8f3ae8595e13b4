.subckt monitor VDD VSS EN VCSS VREF IBIAS RST SAMPLE VOUT VHOLD
*.PININFO VDD:B VSS:B EN:I VCSS:I VREF:I IBIAS:I RST:I SAMPLE:I VOUT:O VHOLD:O
XMBIAS IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=10
+ m=10
XMTAILREF PTAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 m=1
XMTAIL TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 mult=26
+ m=26
XMINP FOLD1 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=6 mult=1 m=1
XMINM FOLD2 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=6 mult=1
+ m=1
XMLOAD1 PMIR PMIR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 mult=1 m=1
XMLOAD2 VOUT PMIR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 mult=1 m=1
XMCASN1 PMIR NCAS FOLD1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=2 m=2
XMCASN2 VOUT NCAS FOLD2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=2 m=2
XMSINK1 FOLD1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=16
+ m=16
XMSINK2 FOLD2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=16
XCM VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=25.64 L=25.64 MF=1 m=1
XMRESET VOUT RST INM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XMSAMPN VOUT SAMPLE VHOLD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1
+ m=1
XMSAMPP VHOLD SAMPLEB VOUT VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XCH VHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1 m=1
CWHOLD VHOLD VSS 20f m=1
XMSINVN SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
