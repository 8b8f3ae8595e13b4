* startup: core supply ramp with EN high, code 63 into a 2 V sink

.param rlogic=1k
.param trim=16

Vdd VDD 0 PWL(0 0 1u 0 11u {vdd})
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

* enable, trim and code follow the ramping supply
Een ENS 0 VDD 0 1
Ren ENS EN {rlogic}
Et4 TS4 0 VDD 0 {floor(trim/16)-2*floor(trim/32)}
Et3 TS3 0 VDD 0 {floor(trim/8)-2*floor(trim/16)}
Et2 TS2 0 VDD 0 {floor(trim/4)-2*floor(trim/8)}
Et1 TS1 0 VDD 0 {floor(trim/2)-2*floor(trim/4)}
Et0 TS0 0 VDD 0 {trim-2*floor(trim/2)}
Eb5 BS5 0 VDD 0 1
Eb4 BS4 0 VDD 0 1
Eb3 BS3 0 VDD 0 1
Eb2 BS2 0 VDD 0 1
Eb1 BS1 0 VDD 0 1
Eb0 BS0 0 VDD 0 1
Rt4 TS4 T4 {rlogic}
Rt3 TS3 T3 {rlogic}
Rt2 TS2 T2 {rlogic}
Rt1 TS1 T1 {rlogic}
Rt0 TS0 T0 {rlogic}
Rb5 BS5 B5 {rlogic}
Rb4 BS4 B4 {rlogic}
Rb3 BS3 B3 {rlogic}
Rb2 BS2 B2 {rlogic}
Rb1 BS1 B1 {rlogic}
Rb0 BS0 B0 {rlogic}

Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
Xsink VDD 0 EN B5 B4 B3 B2 B1 B0 IREF ICASC SINK sink_array
XMB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vsink SINK 0 2

.control
* every node starts at 0 V with the supply, so no operating point is needed
tran 10n 60u uic
let isink = -i(vsink)
meas tran i_final avg isink from=50u to=60u

* At the slow corner the ramp ends at 1.62 V, so the crossing is taken just under it.
meas tran t_from when v(vdd)=1.6199 rise=1
set settle_figure = t_start_us
.endc
.include settling.inc
.end
