Ideal loop of known gain for the loop-gain formula of bench/monitor_loop.sp

* gain -100 into 1 kohm over 1 kohm || 1 nF: T = 50 with one pole at 318 kHz
Eamp out 0 loopstart 0 -100
Rout out loopend 1k
Vprobe loopend loopstart dc 0 ac {vac}
Iprobe 0 loopend dc 0 ac {iac}
Rin loopstart 0 1k
Cin loopstart 0 1n
.param vac=1 iac=0

.control
ac dec 40 1k 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g
@FORMULA@
let tmag = mag(t)
let tph = cph(t) * 180 / pi
meas ac tdc find tmag at=1k
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
print pm
.endc
.end
