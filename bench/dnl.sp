* dnl: ref and sink_array, every code at a 2 V sink

.param trim=16
.param rlogic=1k

Vdd VDD 0 {vdd}
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

* enable and trim from logic levels
Ven ENS 0 {vdd}
Ren ENS EN {rlogic}
Bt4 TS4 0 V={vdd}*(floor(trim/16)-2*floor(trim/32))
Bt3 TS3 0 V={vdd}*(floor(trim/8)-2*floor(trim/16))
Bt2 TS2 0 V={vdd}*(floor(trim/4)-2*floor(trim/8))
Bt1 TS1 0 V={vdd}*(floor(trim/2)-2*floor(trim/4))
Bt0 TS0 0 V={vdd}*(trim-2*floor(trim/2))
Rt4 TS4 T4 {rlogic}
Rt3 TS3 T3 {rlogic}
Rt2 TS2 T2 {rlogic}
Rt1 TS1 T1 {rlogic}
Rt0 TS0 T0 {rlogic}

* the code is swept as a voltage and split into bits
Vcode CODE 0 0
Bb5 BS5 0 V={vdd}*(floor(v(CODE)/32+1e-6)-2*floor(v(CODE)/64+1e-6))
Bb4 BS4 0 V={vdd}*(floor(v(CODE)/16+1e-6)-2*floor(v(CODE)/32+1e-6))
Bb3 BS3 0 V={vdd}*(floor(v(CODE)/8+1e-6)-2*floor(v(CODE)/16+1e-6))
Bb2 BS2 0 V={vdd}*(floor(v(CODE)/4+1e-6)-2*floor(v(CODE)/8+1e-6))
Bb1 BS1 0 V={vdd}*(floor(v(CODE)/2+1e-6)-2*floor(v(CODE)/4+1e-6))
Bb0 BS0 0 V={vdd}*(floor(v(CODE)+1e-6)-2*floor(v(CODE)/2+1e-6))
Rb5 BS5 B5 {rlogic}
Rb4 BS4 B4 {rlogic}
Rb3 BS3 B3 {rlogic}
Rb2 BS2 B2 {rlogic}
Rb1 BS1 B1 {rlogic}
Rb0 BS0 B0 {rlogic}

Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
Xsink VDD 0 EN B5 B4 B3 B2 B1 B0 IREF ICASC SINK sink_array

* monitor bias input
XMB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

Vsink SINK 0 2

.control
op
print v(xref.pg) v(xref.t0) v(xref.fb) v(xref.n1) v(xref.n1d) v(xref.tail) v(xref.pb) v(xref.nb) v(xref.sy)
print v(iref) v(icasc) v(ibias) v(xsink.umm) v(xsink.umr)
print i(vsink)
dc Vcode 0 63 1
let isink = -i(vsink)
print isink[0] isink[1] isink[31] isink[32] isink[63]
wrdata dnl_codes.txt isink
.endc
.end
