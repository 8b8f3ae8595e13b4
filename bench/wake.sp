* wake: EN rising with code 63 into a 2 V sink

.param rlogic=1k
.param code=63
.param trim=16

Vdd VDD 0 {vdd}
Ven ENS 0 PULSE(0 {vdd} 2u 1n 1n 1 2)
.include ref_codes.inc
Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
.include ref_rig.inc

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
