* Reference and sink array at full scale into a 2 V sink, with the trim search

.param rlogic=1k
.param trim=16

Vdd VDD 0 {vdd}
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

* enable and full-scale code
Ven ENS 0 {vdd}
Ren ENS EN {rlogic}
Vb5 BS5 0 {vdd}
Vb4 BS4 0 {vdd}
Vb3 BS3 0 {vdd}
Vb2 BS2 0 {vdd}
Vb1 BS1 0 {vdd}
Vb0 BS0 0 {vdd}
Rb5 BS5 B5 {rlogic}
Rb4 BS4 B4 {rlogic}
Rb3 BS3 B3 {rlogic}
Rb2 BS2 B2 {rlogic}
Rb1 BS1 B1 {rlogic}
Rb0 BS0 B0 {rlogic}

* trim code from the parameter trim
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

Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
Xsink VDD 0 EN B5 B4 B3 B2 B1 B0 IREF ICASC SINK sink_array
XMB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vsink SINK 0 2

* The self-biased loop also has an off state, and Newton from 0 V finds neither
* state reliably. These are its on-state voltages at every corner. The pass gate
* and the load biases sit a fixed drop under VDD, and T0 follows the chosen tap.
.nodeset v(xref.pg)={vdd-1.19} v(xref.cx)={vdd-1.19} v(xref.pb)={vdd-1.05} v(xref.pbt)={vdd-1.02}
.nodeset v(xref.tail)=1.3 v(xref.n1)=0.62 v(xref.cz)=0.62 v(xref.n1d)=0.61 v(xref.nb)=0.7 v(xref.nbs)=0.064
.nodeset v(xref.sy)=0.01 v(xref.t0)={0.6*(0.84+0.01*trim)/0.84} v(xref.fb)=0.6 v(xref.fbt)=0.6
.nodeset v(iref)=1.11 v(icasc)=1.37 v(ibias)=0.72

* the corner's supply as a voltage
Bvdd VDDROW 0 V={vdd}

.control
* corner supply before anything is changed
op
let vdd_row = v(vddrow)
set vdd_row = "$&vdd_row"

* Successive approximation at 1.8 V and 27 C for the highest code at or below
* 700 uA. Every code is set through trim and a reset, which keeps the mismatch
* draw of the run but also restores the deck's temperature.
alterparam vdd = 1.8
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alterparam trim = $trial
  reset
  option temp = 27
  op
  if -i(vsink) <= 700e-6
    set code = $trial
  end
end

* keep whichever of the code and the next one lands closer
alterparam trim = $code
reset
option temp = 27
op
let low_error = abs(-i(vsink)/700e-6 - 1)
set low_error = "$&low_error"
if $code < 31
  let trial = $code + 1
  set trial = "$&trial"
  alterparam trim = $trial
  reset
  option temp = 27
  op
  if abs(-i(vsink)/700e-6 - 1) < $low_error
    set code = $trial
  end
end
let trim_code = $code
print trim_code

* back to the corner's supply at the chosen code
alterparam vdd = $vdd_row
alterparam trim = $code
reset
.endc
