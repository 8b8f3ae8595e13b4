* sink_gain: full scale of the sink array against its reference current, 2 V sink

.param rlogic=1k

Vdd VDD 0 {vdd}
Ven ENS 0 {vdd}
Ren ENS EN {rlogic}
Vb BS 0 {vdd}
Rb5 BS B5 {rlogic}
Rb4 BS B4 {rlogic}
Rb3 BS B3 {rlogic}
Rb2 BS B2 {rlogic}
Rb1 BS B1 {rlogic}
Rb0 BS B0 {rlogic}

* reference: a PMOS diode set by a poly resistor, copied ten times into IREF
* and two and a quarter times into ICASC, about 44 and 10 uA
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XR0 PG 0 0 sky130_fd_pr__res_high_po W=1.41 L=580 mult=1 m=1
XMPI IREFM PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XMPC ICASC PG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* ammeter on the master's input
Viref IREFM IREF 0

Xsink VDD 0 EN B5 B4 B3 B2 B1 B0 IREF ICASC SINK sink_array
Vsink SINK 0 2

.control
op
let iref_ua = i(viref)*1e6
let fs_ua = -i(vsink)*1e6
let icasc_v = v(icasc)
* the master holds four units, so full scale is 63/4 of its current
let gain_error_pct = abs(fs_ua/(iref_ua*63/4) - 1)*100
print iref_ua fs_ua icasc_v
print gain_error_pct
.endc
.end
