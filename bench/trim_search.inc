* Reference and sink array at full scale into a 2 V sink, with the trim search

.param rlogic=1k
.param trim=16

Vdd VDD 0 {vdd}
* enabled at full scale, the trim code from the parameter trim
.param code=63
Ven ENS 0 {vdd}
.include ref_codes.inc
Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref
.include ref_rig.inc
.include ref_nodeset.inc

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
