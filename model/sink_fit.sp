Raivel model fit: ref and sink_array, each bit alone, full scale at two sink voltages and at both trim ends

.param rlogic=1k
.param trim=16
.param code=0

Vdd VDD 0 {vdd}
Ven ENS 0 {vdd}
.include bench/ref_codes.inc
Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
.include bench/ref_rig.inc
.include bench/ref_nodeset.inc

.control
set num_threads=1

* code 0, each bit alone and full scale, at a 2 V sink and TRIM 16
foreach code 0 1 2 4 8 16 32 63
  alterparam code = $code
  reset
  op
  let sink_code$code = -i(vsink)
  print sink_code$code
end

* full scale at both ends of the trim range
foreach trim 0 31
  alterparam trim = $trim
  alterparam code = 63
  reset
  op
  let sink_trim$trim = -i(vsink)
  print sink_trim$trim
end

* full scale at a 3 V sink, for the output conductance
alterparam trim = 16
alterparam code = 63
reset
alter vsink dc = 3
op
let sink_full_3v = -i(vsink)
print sink_full_3v
.endc
.end
