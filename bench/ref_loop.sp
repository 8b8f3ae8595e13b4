* ref_loop: loop gain of the V-to-I loop by Tian's method

.param rlogic=1k
.param code=63
.param trim=16

Vdd VDD 0 {vdd}
Vref VREFS 0 0.6
Rref VREFS VREF 10k
Cref VREF 0 1p

Ven ENS 0 {vdd}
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

* on-state voltages of the self-biased loop, as in the trim search
.nodeset v(xref.pg)={vdd-1.19} v(xref.cx)={vdd-1.19} v(xref.pb)={vdd-1.05} v(xref.pbt)={vdd-1.02}
.nodeset v(xref.tail)=1.3 v(xref.n1)=0.62 v(xref.cz)=0.62 v(xref.n1d)=0.61 v(xref.nb)=0.7 v(xref.nbs)=0.064
.nodeset v(xref.sy)=0.01 v(xref.t0)={0.6*(0.84+0.01*trim)/0.84} v(xref.fb)=0.6 v(xref.fbt)=0.6
.nodeset v(iref)=1.11 v(icasc)=1.37 v(ibias)=0.72

* current injection at the tap side of the cell's loop break
Iinj 0 xref.fbt dc 0 ac 0

.control
op
if abs(v(xref.fb) - 0.6) > 0.01
  echo "ref_loop: the loop is not regulating, v(fb) = $&v(xref.fb)"
  quit 1
end

* voltage injection
alter @v.xref.vloop[acmag] = 1
ac dec 20 10 1g
let vx = v(xref.fbt)
let vy = v(xref.fb)
let iv1 = i(v.xref.vloop)

* current injection
alter @v.xref.vloop[acmag] = 0
alter iinj acmag = 1
ac dec 20 10 1g
let iv2 = i(v.xref.vloop)
let tv = -ac1.vx/ac1.vy
let ti = (1 - iv2)/iv2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi

let dc_gain_db = db(loop_mag[0])
meas ac ugf when loop_mag=1 fall=1
if ugf > 0
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  print dc_gain_db
  print ugf_mhz
  print pm_deg
else
  echo "ref_loop: no unity-gain crossing"
  quit 1
end
.endc
.end
