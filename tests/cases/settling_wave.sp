* settling measurement on a synthetic current in uA, with a start edge
@SOURCE@
Ri i 0 1k
Ve e 0 PWL(0 0 @FROM@ 0 @FROM_END@ 1)
Re e 0 1k
.control
tran 10n 60u
let isink = v(i)*1e-6
meas tran i_final avg isink from=50u to=60u
meas tran t_from when v(e)=0.5 rise=1
@FIGURE@
.endc
.include @INCLUDE@
.end
