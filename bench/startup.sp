* startup: core supply ramp with EN high, code 63 into a 2 V sink

.param rlogic=1k

Vdd VDD 0 PWL(0 0 1u 0 11u {vdd})
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

Ben ENS 0 V=v(VDD)
Ren ENS EN {rlogic}
Bt4 TS4 0 V=v(VDD)
Vt3 TS3 0 0
Vt2 TS2 0 0
Vt1 TS1 0 0
Vt0 TS0 0 0
Bb5 BS5 0 V=v(VDD)
Bb4 BS4 0 V=v(VDD)
Bb3 BS3 0 V=v(VDD)
Bb2 BS2 0 V=v(VDD)
Bb1 BS1 0 V=v(VDD)
Bb0 BS0 0 V=v(VDD)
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
tran 10n 60u uic
let isink = -i(vsink)
meas tran i_final avg isink from=50u to=60u
if i_final < 100u
  echo "startup: full scale never reached, i_final = $&i_final"
  quit 1
end
meas tran t_supply when v(vdd)=1.6199 rise=1
let error_rel = abs(isink/i_final - 1)
meas tran t_settled when error_rel=0.02 fall=last
let t_start_us = max(t_settled - t_supply, 0)*1e6
print i_final
print t_start_us
.endc
.end
