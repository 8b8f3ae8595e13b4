* ref_loop: loop gain of the V-to-I loop by Tian's method

.param rlogic=1k
.param code=63
.param trim=16

Vdd VDD 0 {vdd}
Ven ENS 0 {vdd}
.include ref_codes.inc

* ref with its loop probe VLOOP (make netlist), in the same rig as the other benches
.include $ROOT/build/netlist/ref_probed.spice
Xref VDD 0 EN VREF T4 T3 T2 T1 T0 IREF ICASC IBIAS ref_probed
.include ref_rig.inc

* on-state voltages of the self-biased loop, as in the trim search
.include ref_nodeset.inc
.nodeset v(xref.fbt)=0.6

* current injection at the tap side of the probe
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
