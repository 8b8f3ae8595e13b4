* trim: trim search at 1.8 V and 27 C, full scale at the row's supply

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
Vb5 BS5 0 {vdd}
Vb4 BS4 0 {vdd}
Vb3 BS3 0 {vdd}
Vb2 BS2 0 {vdd}
Vb1 BS1 0 {vdd}
Vb0 BS0 0 {vdd}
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

* corner supply and temperature as voltages
Bvdd VDDROW 0 V={vdd}
Btemp TEMPROW 0 V=temper

.control
* corner values before anything is changed
op
let vdd_row = v(vddrow)
let temp_row = v(temprow)
set vdd_row = "$&vdd_row"
set temp_row = "$&temp_row"

* successive approximation at 1.8 V and 27 C: the highest code at or below 700 uA
alter vdd dc = 1.8
set level = 1.8
option temp = 27
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  set keep = $code
  set code = $trial
  let rest = $code
  let level = $level
  foreach bit 0 1 2 3 4
    let high = (rest - 2*floor(rest/2))*level
    alter vt$bit dc = $&high
    let rest = floor(rest/2)
  end
  foreach bit 0 1 2 3 4 5
    alter vb$bit dc = $&level
  end
  alter ven dc = $&level
  op
  set code = $keep
  if -i(vsink) <= 700e-6
    set code = $trial
  end
end

* keep whichever of the code and the next one lands closer
let rest = $code
let level = $level
foreach bit 0 1 2 3 4
  let high = (rest - 2*floor(rest/2))*level
  alter vt$bit dc = $&high
  let rest = floor(rest/2)
end
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = $&level
end
alter ven dc = $&level
op
let low_error = abs(-i(vsink)/700e-6 - 1)
set low_error = "$&low_error"
if $code < 31
  let trial = $code + 1
  set trial = "$&trial"
  set keep = $code
  set code = $trial
  let rest = $code
  let level = $level
  foreach bit 0 1 2 3 4
    let high = (rest - 2*floor(rest/2))*level
    alter vt$bit dc = $&high
    let rest = floor(rest/2)
  end
  foreach bit 0 1 2 3 4 5
    alter vb$bit dc = $&level
  end
  alter ven dc = $&level
  op
  set code = $keep
  if abs(-i(vsink)/700e-6 - 1) < $low_error
    set code = $trial
  end
end
let trim_code = $code
print trim_code
let rest = $code
let level = $level
foreach bit 0 1 2 3 4
  let high = (rest - 2*floor(rest/2))*level
  alter vt$bit dc = $&high
  let rest = floor(rest/2)
end
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = $&level
end
alter ven dc = $&level

* trimmed full scale at the row's supply and 27 C
alter vdd dc = $vdd_row
set level = $vdd_row
let rest = $code
let level = $level
foreach bit 0 1 2 3 4
  let high = (rest - 2*floor(rest/2))*level
  alter vt$bit dc = $&high
  let rest = floor(rest/2)
end
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = $&level
end
alter ven dc = $&level
op
let fs_error_pct = abs(-i(vsink)/700e-6 - 1)*100
print fs_error_pct

* untrimmed full scale at the middle code
set code = 16
let rest = $code
let level = $level
foreach bit 0 1 2 3 4
  let high = (rest - 2*floor(rest/2))*level
  alter vt$bit dc = $&high
  let rest = floor(rest/2)
end
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = $&level
end
alter ven dc = $&level
op
let pretrim_error_pct = (-i(vsink)/700e-6 - 1)*100
print pretrim_error_pct
.endc
.end
