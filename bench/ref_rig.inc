* Loads of the reference and the sink array, shared by the reference benches.
* The deck sets vdd, places the reference as Xref, and drives EN, T4..T0 and
* B5..B0 through the logic resistors (parameter rlogic) from the sources ENS,
* TS4..TS0 and BS5..BS0.

* reference voltage from a 10 kohm source
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

* logic inputs through the resistance of a gate's output
Ren ENS EN {rlogic}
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

Xsink VDD 0 EN B5 B4 B3 B2 B1 B0 IREF ICASC SINK sink_array
* stands in for the monitor's IBIAS diode (ten L = 2, W = 1 units, W/L 5):
* W/L 4 puts the ref's IBIAS copy near the same drain voltage
XMB IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* the sink held at 2 V, its current read through this source
Vsink SINK 0 2
