* wake: EN rising with code 63 into a 2 V sink

.param rlogic=1k
.param code=63
.param trim=16

Vdd VDD 0 {vdd}
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

Ven ENS 0 PULSE(0 {vdd} 2u 1n 1n 1 2)
Ren ENS EN {rlogic}
Vt4 TS4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt3 TS3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt2 TS2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt1 TS1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt0 TS0 0 {vdd*(trim-2*floor(trim/2))}
Rt4 TS4 T4 {rlogic}
Rt3 TS3 T3 {rlogic}
Rt2 TS2 T2 {rlogic}
Rt1 TS1 T1 {rlogic}
Rt0 TS0 T0 {rlogic}
Vb5 BS5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 BS4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 BS3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 BS2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 BS1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 BS0 0 {vdd*(code-2*floor(code/2))}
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
* the run starts powered down, where the clamps set every node
tran 10n 60u
let isink = -i(vsink)
meas tran i_final avg isink from=50u to=60u
meas tran t_from when v(en)=0.9 rise=1
set settle_figure = t_wake_us
.endc
.include settling.inc
.end
