* dnl: ref and sink_array, every code at a 2 V sink

.param rlogic=1k

Vdd VDD 0 {vdd}
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

Ven ENS 0 {vdd}
Ren ENS EN {rlogic}
Vt4 TS4 0 {vdd}
Vt3 TS3 0 0
Vt2 TS2 0 0
Vt1 TS1 0 0
Vt0 TS0 0 0
* the code counts up once every tcode, each bit a square wave of its own period
.param tcode=2u
Vb5 BS5 0 pulse(0 {vdd} {32*tcode} 20n 20n {32*tcode-20n} {64*tcode})
Vb4 BS4 0 pulse(0 {vdd} {16*tcode} 20n 20n {16*tcode-20n} {32*tcode})
Vb3 BS3 0 pulse(0 {vdd} {8*tcode} 20n 20n {8*tcode-20n} {16*tcode})
Vb2 BS2 0 pulse(0 {vdd} {4*tcode} 20n 20n {4*tcode-20n} {8*tcode})
Vb1 BS1 0 pulse(0 {vdd} {2*tcode} 20n 20n {2*tcode-20n} {4*tcode})
Vb0 BS0 0 pulse(0 {vdd} {1*tcode} 20n 20n {1*tcode-20n} {2*tcode})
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

* starting guesses for the operating point, because the self-biased loop otherwise falls back on a transient
.nodeset v(xref.pg)=0.64 v(xref.pb)=0.75 v(xref.pbt)=0.75 v(xref.nb)=0.7 v(xref.n1)=0.64 v(xref.n1d)=0.65
.nodeset v(xref.tail)=1.36 v(xref.sy)=0 v(xref.fb)=0.6 v(xref.t0)=0.72 v(iref)=1.1 v(icasc)=1.36 v(ibias)=0.72

* more Newton iterations for the operating point (itl1 and itl2 act on the DC solution only)
.option itl1=400 itl2=400

.control
tran 20n 128u
* current near the end of each code's slot, after its transition has settled
let isink = vector(64)
let code = 0
while code < 64
  let tsample = (code + 0.9) * 2u
  meas tran isample find i(vsink) at=$&tsample
  let isink[code] = -isample
  let isample = 0
  let code = code + 1
end
setplot new
let codes = vector(64)
let isink = tran1.isink
setscale codes
wrdata dnl_codes.txt isink
.endc
.end
